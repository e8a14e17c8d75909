#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from desmo import mismatch, spice  # noqa: E402


def build_deck(bench, header, netlist="", seed=None, params=""):
    """Title, corner header, cells, the bench's own lines, mismatch, corner params last."""
    lines = Path(bench).read_text().splitlines()
    body = "\n".join(lines[1:])
    if netlist:
        # the cells come from the netlist given, so the bench's own copies are dropped
        cells = set(re.findall(r"^\.subckt\s+(\S+)", netlist, re.IGNORECASE | re.MULTILINE))
        body = "\n".join(line for line in body.splitlines()
                         if not _includes_cell(line, cells))
    deck = f"{lines[0]}\n{header}{netlist}\n{spice.inline_includes(body)}\n"
    if seed is not None:
        deck = mismatch.apply(deck, seed)
    end = deck.lower().rstrip().rfind("\n.end")
    return f"{deck[:end]}\n{params}\n.end\n"


def local_deck(bench, corner, seed=None, wire=None):
    header = spice.corner_header(corner, wire)
    params = "\n".join(line for line in header.splitlines() if line.startswith(".param"))
    return build_deck(bench, header, "", seed, params)


def _includes_cell(line, cells):
    match = re.match(r"\s*\.include\s+\"?spice/([^\s\"/]+)\.sp", line, re.IGNORECASE)
    return bool(match) and match.group(1).lower() in {cell.lower() for cell in cells}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--wire", type=float)
    parser.add_argument("--out", default="build/bench")
    parser.add_argument("--signoff", action="store_true",
                        help="take header, cells and run folder from signoff's environment")
    args = parser.parse_args()
    name = Path(args.bench).stem
    if args.signoff:
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        deck = build_deck(args.bench, header, netlist, args.seed)
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    else:
        deck = local_deck(args.bench, args.corner, args.seed, args.wire)
        folder = args.corner if args.wire is None else f"{args.corner}_wire{args.wire:g}"
        run_dir = Path(args.out) / name / folder
    try:
        figures = spice.run(deck, run_dir, name)
    except spice.SimError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
