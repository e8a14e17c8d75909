import hashlib
import re

import numpy as np

BLOCKS = ("rx_strobe", "rx_dline", "rx_ckgen", "rx_slicer",
          "tx_clkbuf", "tx_ser4", "tx_leg", "rx_vref_dac")
SIGMA_V = 0.015


def draw(seed, key, sigma=SIGMA_V):
    digest = hashlib.sha256(f"{seed}/{key}".encode()).digest()
    return float(np.random.default_rng(int.from_bytes(digest[:8], "little")).normal(0.0, sigma))


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def _parse(text):
    subckts, top, current = {}, [], None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if current is not None:
                raise ValueError(f"subckt {current} has no .ends")
            current = words[1].lower()
            subckts[current] = [line]
        elif head == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current].append(line)
            current = None
        elif current is not None:
            subckts[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f"subckt {current} has no .ends")
    return subckts, top


def _code(line):
    return re.split(r"[;$]", line, maxsplit=1)[0] if not line.lstrip().startswith("*") else ""


def _child(line):
    """Subcircuit named by an instance line, and where its name sits."""
    words = _code(line).split()
    plain = [i for i, word in enumerate(words) if "=" not in word]
    return words[plain[-1]].lower(), plain[-1]


def apply(text, seed, blocks=BLOCKS, sigma=SIGMA_V, seeds=None):
    """Deck text with every mismatched block instance made private.

    Each transistor below a block instance gets delvtrand drawn from the seed
    and its path below that instance (xslicer_e.nin_p), so a block deck that
    names its instance as the lane does sees the same devices. seeds maps a
    top-level instance to the seed of everything below it, so one deck can
    hold several pins; other instances draw from seed.
    """
    subckts, top = _parse(text)
    blocks = tuple(b.lower() for b in blocks)
    seeds = {name.lower(): value for name, value in (seeds or {}).items()}
    holds = {}

    def holds_block(name):
        if name not in holds:
            holds[name] = name in blocks or any(
                _child(line)[0] in subckts and holds_block(_child(line)[0])
                for line in subckts.get(name, [])[1:-1] if _is_instance(line))
        return holds[name]

    copies = []
    seeded = set()

    def rewrite(lines, path, key, draw_seed):
        out = []
        for line in lines:
            code = _code(line)
            name = code.split()[0].lower() if code.split() else ""
            if key is not None and name.startswith("n"):
                value = draw(draw_seed, f"{key}.{name}", sigma)
                code = re.sub(r"\s+delvtrand\s*=\s*\S+", "", code, flags=re.IGNORECASE)
                out.append(f"{code.rstrip()} delvtrand={value:.6e}")
                continue
            if _is_instance(line):
                child, where = _child(line)
                if child in subckts and (key is not None or holds_block(child)):
                    inner = f"{key}.{name}" if key is not None else (name if child in blocks else None)
                    own_seed = draw_seed
                    if not path and name in seeds:
                        own_seed = seeds[name]
                        seeded.add(name)
                    copy = f"{child}__{'_'.join(path + [name])}"
                    make_copy(child, copy, path + [name], inner, own_seed)
                    words = code.split()
                    words[where] = copy
                    out.append(" ".join(words))
                    continue
            out.append(line)
        return out

    def make_copy(child, copy, path, key, draw_seed):
        body = subckts[child]
        header = body[0].split()
        header[1] = copy
        inner = rewrite(body[1:-1], path, key, draw_seed)
        copies.extend([" ".join(header)] + inner + [f".ends {copy}"])

    new_top = rewrite(top, [], None, seed)
    missing = sorted(set(seeds) - seeded)
    if missing:
        raise ValueError(f"seeded instances hold no mismatched block: {', '.join(missing)}")
    originals = [line for body in subckts.values() for line in body]
    end = [i for i, line in enumerate(new_top) if line.strip().lower() == ".end"]
    cut = end[-1] if end else len(new_top)
    return "\n".join(new_top[:1] + originals + copies + new_top[1:cut] + new_top[cut:]) + "\n"


def _is_instance(line):
    code = _code(line).strip()
    return bool(code) and code[0] in "xX"
