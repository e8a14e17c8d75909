import re

import numpy as np
import pytest

from desmo import mismatch

CELLS = """
.subckt inv a y vdd vss
nup y a vdd vdd pmos_lvt nfin=2 l=20n ; label
ndown y a vss vss nmos_lvt nfin=2 l=20n
.ends
.subckt rx_slicer a y vdd vss
x1 a b vdd vss inv
ntail b a vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt plain_buffer a y vdd vss
nplain y a vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt desmo_rx a y z vdd vss
xslicer_e a y vdd vss rx_slicer
xslicer_o a z vdd vss rx_slicer
xbuffer a q vdd vss plain_buffer
.ends
"""


def drawn(text):
    """delvtrand of each device line, keyed by subckt copy and device."""
    values, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
        match = re.search(r"delvtrand=(\S+)", line)
        if match:
            values[(current, words[0])] = float(match.group(1))
    return values


def test_block_deck_and_lane_deck_see_the_same_devices():
    lane = drawn(mismatch.apply("lane\n" + CELLS + "xrx a y z vdd 0 desmo_rx\n.end\n", 3))
    block = drawn(mismatch.apply("block\n" + CELLS + "xslicer_e a y vdd 0 rx_slicer\n.end\n", 3))
    assert lane[("inv__xrx_xslicer_e_x1", "nup")] == block[("inv__xslicer_e_x1", "nup")]
    assert lane[("rx_slicer__xrx_xslicer_e", "ntail")] == block[("rx_slicer__xslicer_e", "ntail")]
    assert lane[("rx_slicer__xrx_xslicer_e", "ntail")] != lane[("rx_slicer__xrx_xslicer_o", "ntail")]


def test_only_listed_blocks_are_drawn():
    text = mismatch.apply("lane\n" + CELLS + "xrx a y z vdd 0 desmo_rx\n.end\n", 3)
    assert "nplain y a vss vss nmos_lvt nfin=1 l=20n\n" in text
    assert len(drawn(text)) == 2 * 3


def test_seed_changes_every_device_and_repeats():
    deck = "block\n" + CELLS + "xslicer_e a y vdd 0 rx_slicer\n.end\n"
    first, again, other = (drawn(mismatch.apply(deck, seed)) for seed in (1, 1, 2))
    assert first == again
    assert all(first[key] != other[key] for key in first)


def test_sigma():
    values = np.array([mismatch.draw(5, f"xdline.n{index}") for index in range(4000)])
    assert abs(values.std() - 0.015) < 0.0015
    assert abs(values.mean()) < 0.001


def test_existing_delvtrand_is_replaced_and_deck_order_kept():
    deck = "title\n" + CELLS.replace("nfin=1 l=20n\n.ends\n.subckt tx_leg",
                                     "nfin=1 l=20n delvtrand=0.5\n.ends\n.subckt tx_leg")
    text = mismatch.apply(deck + "xslicer_e a y vdd 0 rx_slicer\n.tran 1p 1n\n.end\n", 1)
    lines = text.splitlines()
    assert lines[0] == "title" and lines[-1] == ".end"
    assert "delvtrand=0.5" not in text.split(".subckt rx_slicer__xslicer_e")[1]


def test_unterminated_subckt_fails():
    with pytest.raises(ValueError):
        mismatch.apply("title\n.subckt rx_slicer a y\nx1 a y inv\n.end\n", 1)


def test_transmit_blocks_and_dac_carry_mismatch():
    for block in ("tx_clkbuf", "tx_ser4", "tx_leg", "rx_vref_dac"):
        assert block in mismatch.BLOCKS
    deck = "lane\n" + CELLS.replace("plain_buffer", "tx_leg") + "xrx a y z vdd 0 desmo_rx\n.end\n"
    assert ("tx_leg__xrx_xbuffer", "nplain") in drawn(mismatch.apply(deck, 3))


PINS = "pins\n" + CELLS + "".join(f"xpin{pin} a y{pin} z{pin} vdd 0 desmo_rx\n" for pin in range(3)) + ".end\n"


def test_pins_draw_their_own_seeds_and_pin_zero_draws_the_lane_seed():
    lane = drawn(mismatch.apply("lane\n" + CELLS + "xrx a y z vdd 0 desmo_rx\n.end\n", 1))
    pins = drawn(mismatch.apply(PINS, 99, seeds={"xpin0": 1, "xpin1": 2, "xpin2": 3}))
    for device in ("nup", "ndown"):
        assert pins[("inv__xpin0_xslicer_e_x1", device)] == lane[("inv__xrx_xslicer_e_x1", device)]
    assert pins[("rx_slicer__xpin0_xslicer_o", "ntail")] == lane[("rx_slicer__xrx_xslicer_o", "ntail")]
    other = drawn(mismatch.apply("lane\n" + CELLS + "xrx a y z vdd 0 desmo_rx\n.end\n", 2))
    assert pins[("rx_slicer__xpin1_xslicer_e", "ntail")] == other[("rx_slicer__xrx_xslicer_e", "ntail")]
    assert pins[("rx_slicer__xpin1_xslicer_e", "ntail")] != pins[("rx_slicer__xpin2_xslicer_e", "ntail")]


def test_unseeded_pins_take_the_deck_seed():
    pins = drawn(mismatch.apply(PINS, 2, seeds={"xpin0": 1}))
    alone = drawn(mismatch.apply(PINS, 2))
    assert pins[("rx_slicer__xpin1_xslicer_e", "ntail")] == alone[("rx_slicer__xpin1_xslicer_e", "ntail")]
    assert pins[("rx_slicer__xpin0_xslicer_e", "ntail")] != alone[("rx_slicer__xpin0_xslicer_e", "ntail")]


def test_seed_for_a_missing_instance_fails():
    with pytest.raises(ValueError):
        mismatch.apply(PINS, 1, seeds={"xpin9": 10})
