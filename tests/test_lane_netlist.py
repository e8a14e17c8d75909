import re

import numpy as np

from desmo import characterise, lane, mismatch

IP_ELEMENTS = "nrcx"              # transistors, passives, instances
BENCH_ELEMENTS = "vrcx"
SUPPLIES = {"vtx", "vrx"}


def lane_text(tmp_path):
    point = characterise.points_of(characterise.local_setup("tt", None, tmp_path), 1)[0]
    table = np.array([7 if (index >> 2) & 1 else 0 for index in range(16)])
    training = {"delay": 64, "vref_e": 64, "vref_o": 64}
    return lane.lane_job(point, table, training, 80e-12, lane.lane_bits()).text


def faults(text):
    """Every ideal element inside the IP and every bench source without a source impedance."""
    subckts, top = mismatch._parse(text)
    found = []
    ip, queue = set(), ["desmo_slice"]
    for line in top:
        words = mismatch._code(line).split()
        if words and words[0].lower().startswith("x") and "desmo_slice" in mismatch._child(line)[0]:
            queue = [mismatch._child(line)[0]]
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
    return found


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
    assert "\n.options klu\n" in text
