import re

import numpy as np

from desmo import characterise, lane, mismatch

IP_ELEMENTS = "nrcx"              # transistors, passives, instances
BENCH_ELEMENTS = "vrclx"
SUPPLIES = {"vtx": "vdd_tx", "vrx": "vdd_rx"}     # bench source and the slice port it feeds


def lane_text(tmp_path, supply="network", edit=None):
    setup = characterise.local_setup("tt", None, tmp_path)
    if edit:
        setup.levels = edit(setup.levels)
    point = characterise.points_of(setup, 1)[0]
    table = np.array([7 if (index >> 2) & 1 else 0 for index in range(16)])
    training = {"delay": 64, "vref_e": 64, "vref_o": 64}
    return lane.lane_job(point, table, training, 80e-12, lane.lane_bits(), supply).text


def ports(subckts, name):
    return [word.lower() for word in mismatch._code(subckts[name][0]).split()[2:] if "=" not in word]


def nodes(line):
    words = mismatch._code(line).split()
    return [word.lower() for word in words[1:mismatch._child(line)[1]]]


def has_decap(subckts, name, supply, ground):
    """A capacitor scaled by cpass from supply to ground in name or below it."""
    for line in subckts[name][1:-1]:
        words = mismatch._code(line).split()
        if not words:
            continue
        if words[0][0].lower() == "c" and len(words) > 3 and "cpass" in words[3] \
                and {word.lower() for word in words[1:3]} == {supply, ground}:
            return True
        if words[0][0].lower() == "x":
            child = mismatch._child(line)[0]
            mapping = dict(zip(nodes(line), ports(subckts, child)))
            if supply in mapping and ground in mapping \
                    and has_decap(subckts, child, mapping[supply], mapping[ground]):
                return True
    return False


def touches(words, node):
    return node in (word.lower() for word in (words[1:-1] if words[0][0].lower() == "x" else words[1:3]))


def supply_faults(subckts, slice_line, elements):
    """A bench supply that reaches its slice pin other than through one R and then one L, or a
    slice supply without a decap."""
    found = []
    slice_name = mismatch._child(slice_line)[0]
    pins = dict(zip(ports(subckts, slice_name), nodes(slice_line)))
    for source, port in SUPPLIES.items():
        pin = pins[port]
        path = [words for words in elements if words[0].lower() == source]
        if len(path) != 1:
            found.append(f"top: no single bench source {source}")
            continue
        node = path[0][1].lower() if path[0][2] == "0" else path[0][2].lower()
        damping = []
        for kind in "rl":
            users = [words for words in elements if words is not path[-1] and touches(words, node)]
            inductors = [words for words in users if words[0][0].lower() == "l"]
            if kind == "l" and len(inductors) == 1:
                # a resistor across the inductor is the package's own loss
                pair = {word.lower() for word in inductors[0][1:3]}
                damping = [words for words in users if words[0][0].lower() == "r"
                           and {word.lower() for word in words[1:3]} == pair]
                users = [words for words in users if all(words is not other for other in damping)]
            if len(users) != 1 or users[0][0][0].lower() != kind:
                found.append(f"top: {source} reaches {node} without a series {kind.upper()}")
                break
            path.append(users[0])
            node = next(word.lower() for word in users[0][1:3] if word.lower() != node)
        else:
            others = [words[0] for words in elements if touches(words, pin)
                      and words is not path[-1] and all(words is not other for other in damping)
                      and words[0].lower() != slice_line.split()[0].lower()]
            if node != pin or others:
                found.append(f"top: {source} reaches {port} other than through its package")
        if not has_decap(subckts, slice_name, port, "vss"):
            found.append(f"{slice_name}: no decap from {port} to vss")
    return found


def faults(text):
    """Every ideal element inside the IP and every bench source without a source impedance."""
    subckts, top = mismatch._parse(text)
    found = []
    ip, queue, slice_line = set(), ["desmo_slice"], None
    for line in top:
        words = mismatch._code(line).split()
        if words and words[0].lower().startswith("x") and "desmo_slice" in mismatch._child(line)[0]:
            queue = [mismatch._child(line)[0]]
            slice_line = mismatch._code(line)
    while queue:
        name = queue.pop()
        if name in ip:
            continue
        ip.add(name)
        for line in subckts[name][1:-1]:
            words = mismatch._code(line).split()
            if not words:
                continue
            if words[0][0].lower() not in IP_ELEMENTS:
                found.append(f"{name}: {words[0]}")
            elif words[0][0].lower() == "x":
                queue.append(mismatch._child(line)[0])

    lines = [line.strip().lower() for line in top]
    control = lines.index(".control") if ".control" in lines else len(top)
    elements = [mismatch._code(line).split() for line in top[1:control]]
    elements = [words for words in elements if words and not words[0].startswith(".")]
    for words in elements:
        kind = words[0][0].lower()
        if kind not in BENCH_ELEMENTS:
            found.append(f"top: {words[0]}")
        if kind == "v" and words[0].lower() not in SUPPLIES:
            node = words[1] if words[2] == "0" else words[2]
            users = [other for other in elements if other is not words and node in other[1:-1]]
            if len(users) != 1 or users[0][0][0].lower() != "r":
                found.append(f"top: {words[0]} drives {node} without a source resistor")
    if slice_line is None:
        return found + ["top: no desmo_slice"]
    return found + supply_faults(subckts, slice_line, elements)


def test_lane_has_no_ideal_element_in_or_between_blocks(tmp_path):
    assert faults(lane_text(tmp_path)) == []


def test_check_sees_a_planted_amplifier_and_a_bare_source(tmp_path):
    text = lane_text(tmp_path)
    planted = text.replace("xdline stb dly", "eplant dly 0 stb 0 1\nxdline stb dly")
    assert any("eplant" in fault for fault in faults(planted))
    bare = re.sub(r"^rck0 ck0_s ck0 50$", "", text, count=1, flags=re.M)
    assert any("vck0" in fault for fault in faults(bare))


def test_lane_skips_gmin_stepping_only(tmp_path):
    text = lane_text(tmp_path)
    assert [line for line in text.splitlines() if line.startswith("optran")] == ["optran 1 0 1 10p 20n 0"]
    assert "\n.options klu rshunt=1e12\n" in text


def without_decap(levels, block):
    out, count = re.subn(rf"(^\.subckt {block} .*?)^cdecap vdd vss [^\n]*\n", r"\1", levels, count=1,
                         flags=re.M | re.S)
    assert count == 1
    return out


def test_check_sees_a_missing_package_element_or_decap(tmp_path):
    text = lane_text(tmp_path)
    no_inductor = re.sub(r"^lpkg_tx vdd_tx_bump vdd_tx \S+$", "rshort vdd_tx_bump vdd_tx 1m", text,
                         count=1, flags=re.M)
    assert any("vtx reaches" in fault and "series L" in fault for fault in faults(no_inductor))
    no_resistor = re.sub(r"^rpkg_rx vdd_rx_bench vdd_rx_bump \S+$", "lshort vdd_rx_bench vdd_rx_bump 1p",
                         text, count=1, flags=re.M)
    assert any("vrx reaches" in fault and "series R" in fault for fault in faults(no_resistor))
    bleed = re.sub(r"^rdamp_tx vdd_tx_bump vdd_tx (\S+)$", r"rdamp_tx vdd_tx_bump 0 \1", text, count=1, flags=re.M)
    assert bleed != text
    assert any("vtx reaches" in fault and "series L" in fault for fault in faults(bleed))
    bypass = text.replace("\nvtx vdd_tx_bench", "\ncbypass vdd_tx 0 1n\nvtx vdd_tx_bench")
    assert any("other than through its package" in fault for fault in faults(bypass))
    for block, port in (("desmo_tx", "vdd_tx"), ("desmo_rx", "vdd_rx")):
        found = faults(lane_text(tmp_path, edit=lambda levels, block=block: without_decap(levels, block)))
        assert [fault for fault in found if "no decap" in fault] == \
            [f"desmo_slice__xslice: no decap from {port} to vss"]


def test_ideal_supplies_are_found_bare(tmp_path):
    found = faults(lane_text(tmp_path, "ideal"))
    assert any("vtx reaches vdd_tx without a series R" in fault for fault in found)
    assert any("vrx reaches vdd_rx without a series R" in fault for fault in found)
