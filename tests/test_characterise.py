import numpy as np
import pytest

from desmo import characterise as ch
from desmo import measure, params

UI = ch.UI
PS = ch.PS
START = ch.START


def first_order(t, launch, level, tau, delay):
    x = np.clip(t - launch - delay, 0.0, None)
    return level * (1 - np.exp(-x / tau)) * (t > launch + delay)


# PHASE PROFILE
def test_phase_profile_removes_a_steady_pattern_only():
    t = np.arange(0, 6e-9, 0.25e-12)
    pattern = 0.02 * np.sin(2 * np.pi * 4e9 * (t - 0.1e-9))
    pulse = np.where((t > 4e-9) & (t < 4.125e-9), 0.08, 0.0)
    bins, profile = ch.phase_profile(t, pattern + pulse, 0.1e-9, 250e-12, 0.0, 3e-9)
    clean = pattern + pulse - ch.profile_at(t, 0.1e-9, 250e-12, bins, profile)
    assert np.abs(clean[t < 3.9e-9]).max() < 0.0005
    assert clean[(t > 4.01e-9) & (t < 4.11e-9)] == pytest.approx(0.08, abs=0.0005)
    assert ch.profile_at([0.1e-9 + 62.5e-12], 0.1e-9, 250e-12, bins, profile)[0] == pytest.approx(
        0.02, abs=0.0005)
    with pytest.raises(measure.MeasureError):
        ch.phase_profile(t, pattern, 0.0, 250e-12, 0.0, 0.2e-9)


def test_phase_profile_of_a_sharp_pattern_is_not_late():
    t = np.arange(0, 3e-9, 0.25e-12)
    spike = np.exp(-((np.mod(t - 40e-12, 250e-12) - 125e-12) / 3e-12) ** 2)
    bins, profile = ch.phase_profile(t, spike, 40e-12, 250e-12, 0.0, 3e-9)
    assert bins[np.argmax(profile)] == pytest.approx(125e-12)
    assert profile[125] == pytest.approx(1.0, abs=1e-3)
    assert profile[124] == pytest.approx(profile[126], abs=1e-3)


# STEP RESPONSE
def test_step_response_known_answer_and_flat_tail():
    t = np.arange(0, 4e-9, 0.25e-12)
    v = first_order(t, 1e-9, 0.5, 60e-12, 100e-12)
    response, drift = ch.step_response(t, v, 1e-9, 1.2e-9)
    tau = np.arange(params.STEP_PS) * PS
    assert response.size == params.STEP_PS
    assert response[:100] == pytest.approx(0.0, abs=1e-9)
    assert response[160] == pytest.approx(0.5 * (1 - np.exp(-1)), abs=1e-4)
    assert response[tau >= 1.2e-9] == pytest.approx(0.5, abs=1e-5)
    assert drift < 1e-5


def test_step_response_reports_drift_and_rejects_short_windows():
    t = np.arange(0, 4e-9, 0.25e-12)
    v = first_order(t, 1e-9, 0.5, 600e-12, 0.0)
    _, drift = ch.step_response(t, v, 1e-9, 1.2e-9)
    assert drift > 0.02
    with pytest.raises(measure.MeasureError):
        ch.step_response(t, v, 1e-9, 0.9e-9)
    with pytest.raises(measure.MeasureError):
        ch.step_response(t, v, 3e-9, 1.2e-9)


# STROBE LAUNCH (D8)
def strobe_pair(t, launch, flight, vdd=0.7, edge=20e-12, first=0):
    """Near end with a half-swing plateau for a round trip; far end a plain edge."""
    near = np.full(t.shape, -vdd)
    far = np.full(t.shape, -vdd)
    for m in range(first, int((t[-1] - START) / UI) + 1):
        sign = 1 if m % 2 == 0 else -1
        at = START + m * UI + launch
        ramp = np.clip((t - at) / edge + 0.5, 0, 1)
        second = np.clip((t - at - 2 * flight) / edge + 0.5, 0, 1)
        far_ramp = np.clip((t - at - flight) / edge + 0.5, 0, 1)
        level = -sign * vdd
        near = np.where(t >= at - edge, level + sign * vdd * (ramp + second), near)
        far = np.where(t >= at + flight - edge, level + 2 * sign * vdd * far_ramp, far)
    return near, far


def test_launch_and_flight_from_near_and_far_strobe():
    t = np.arange(0, 3e-9, 0.25e-12)
    near, far = strobe_pair(t, 70e-12, 36e-12)
    crossings = ch.launch_crossings(t, near, far, 0.7, 4, 16)
    launch = ch.strobe_launch(crossings)
    assert crossings["rising"][:, 0] % 2 == pytest.approx(0)
    assert launch["launch"] == pytest.approx(70e-12 + 5e-12, abs=0.3e-12)
    assert launch["flight_e"] == pytest.approx(36e-12 - 5e-12, abs=0.3e-12)
    assert launch["far_o"] == pytest.approx(106e-12, abs=0.3e-12)


def test_launch_holds_when_the_far_record_misses_its_first_edges():
    t = np.arange(0, 3e-9, 0.25e-12)
    near, far = strobe_pair(t, 70e-12, 36e-12)
    late = t < START + 6 * UI
    far[late] = -0.7
    launch = ch.strobe_launch(ch.launch_crossings(t, near, far, 0.7, 4, 16))
    assert launch["flight_e"] == pytest.approx(31e-12, abs=0.3e-12)
    assert launch["flight_o"] == pytest.approx(31e-12, abs=0.3e-12)


def test_pairing_by_the_near_crossing_before_each_far_one():
    # isolated edges with a flight longer than a UI
    near = np.array([0.0, 1000.0, 2000.0]) * PS
    far = near + 150 * PS
    pairs = measure.pair_crossings(near, far)
    assert pairs[:, 1] - pairs[:, 0] == pytest.approx(150 * PS)
    # the far record misses its first crossing: pairing by index would give 1150 ps
    pairs = measure.pair_crossings(near, far[1:])
    assert pairs[:, 1] - pairs[:, 0] == pytest.approx(150 * PS)
    assert pairs[0, 0] == pytest.approx(1000 * PS)
    # a far crossing ahead of every near one is left out
    pairs = measure.pair_crossings(near[1:], far)
    assert pairs.shape == (2, 2)
    with pytest.raises(measure.MeasureError):
        measure.pair_crossings(near[:1], far)
    with pytest.raises(measure.MeasureError):
        measure.pair_crossings([], far)


def test_a_flight_longer_than_a_ui_pairs_with_the_edge_that_launched_it():
    # rising edges every strobe period, flight 150 ps, the far record starting late
    t = np.arange(0, 4e-9, 0.25e-12)
    vdd = 0.7
    launch, flight = 70e-12, 150e-12
    phase = np.mod(t - START - launch, 2 * UI)
    near = np.where(phase < UI, vdd, -vdd)
    far = np.where(np.mod(t - START - launch - flight, 2 * UI) < UI, vdd, -vdd)
    near[t < START + launch] = -vdd
    far[t < START + launch + flight + 4 * UI] = -vdd
    result = ch.strobe_launch(ch.launch_crossings(t, near, far, vdd, 4, 20))
    assert result["flight_e"] == pytest.approx(flight, abs=0.5e-12)
    assert result["flight_o"] == pytest.approx(flight, abs=0.5e-12)
    assert result["launch"] == pytest.approx(launch, abs=0.5e-12)
    assert result["far_e"] == pytest.approx(launch + flight, abs=0.5e-12)


def test_rising_and_falling_launch_far_apart_fails():
    crossings = {"rising": np.array([[4, 70e-12, 110e-12]]), "falling": np.array([[5, 110e-12, 150e-12]])}
    with pytest.raises(measure.MeasureError):
        ch.strobe_launch(crossings)
    crossings["falling"] = np.array([[5, 74e-12, 114e-12]])
    assert ch.strobe_launch(crossings)["launch"] == pytest.approx(72e-12)


# TRANSMIT RECORD
def synthetic_transmit(levels, launch=70e-12, flight=36e-12, tau=40e-12, vdd=0.7):
    codes, launches = ch.step_codes()
    t = np.arange(0, START + (launches[-1] + ch.HOLD_UI + 1) * UI, 0.25e-12)
    pattern = 0.015 * np.sin(2 * np.pi * (t - START) / ch.STROBE_PERIOD + 0.4)
    dq = pattern.copy()
    previous = 0
    for n, code in enumerate(codes):
        if code != previous:
            dq += first_order(t, START + n * UI, levels[code] - levels[previous], tau, launch + flight)
        previous = code
    near, far = strobe_pair(t, launch, flight, vdd)
    dq_near = np.zeros(t.shape)
    seven = START + launches[6] * UI + launch
    dq_near += np.clip((t - seven) / 20e-12 + 0.5, 0, 1) * vdd / 2
    data = {"v(dq_rx)": dq, "v(dq_tx)": dq_near, "v(dqs_t_rx)": far / 2, "v(dqs_c_rx)": -far / 2,
            "v(dqs_t_tx)": near / 2, "v(dqs_c_tx)": -near / 2}
    return t, data


def test_transmit_measurement_recovers_steps_pattern_and_launch():
    levels = np.array([0, 95, 190, 288, 383, 482, 590, 700]) * 1e-3
    t, data = synthetic_transmit(levels)
    result = ch.measure_transmit(t, data, 0.7)
    tau = np.arange(params.STEP_PS) * PS
    for code in range(1, 8):
        expect = levels[code] * (1 - np.exp(-np.clip(tau - 106e-12, 0, None) / 40e-12)) * (tau > 106e-12)
        assert result["steps"][code - 1] == pytest.approx(expect, abs=0.3e-3)
    assert result["pattern"][0] == pytest.approx(0.015 * np.sin(0.4), abs=0.3e-3)
    assert result["launch"] == pytest.approx(75e-12, abs=0.5e-12)
    assert result["far_e"] == pytest.approx(106e-12, abs=0.5e-12)


def test_transmit_steps_lose_the_word_pattern_and_the_file_keeps_its_mean():
    levels = np.array([0, 95, 190, 288, 383, 482, 590, 700]) * 1e-3
    t, data = synthetic_transmit(levels)
    slot = 0.002 * np.sin(2 * np.pi * (t - START) / ch.WORD)
    data["v(dq_rx)"] = data["v(dq_rx)"] + slot
    result = ch.measure_transmit(t, data, 0.7)
    tau = np.arange(params.STEP_PS) * PS
    expect = levels[3] * (1 - np.exp(-np.clip(tau - 106e-12, 0, None) / 40e-12)) * (tau > 106e-12)
    assert result["steps"][2] == pytest.approx(expect, abs=0.3e-3)
    assert result["pattern"][0] == pytest.approx(0.015 * np.sin(0.4), abs=0.3e-3)
    assert result["slot_pattern"] == pytest.approx(0.002, abs=0.2e-3)


def test_transmit_measurement_fails_on_a_data_launch_off_the_grid():
    levels = np.linspace(0, 0.7, 8)
    t, data = synthetic_transmit(levels)
    data["v(dq_tx)"] = np.interp(t - 2 * UI, t, data["v(dq_tx)"])
    with pytest.raises(measure.MeasureError):
        ch.measure_transmit(t, data, 0.7)


def test_transmit_measurement_fails_on_an_unsettled_step():
    levels = np.linspace(0, 0.7, 8)
    t, data = synthetic_transmit(levels, tau=400e-12)
    with pytest.raises(measure.MeasureError):
        ch.measure_transmit(t, data, 0.7)


# STROBE PATH DELAY
def test_delay_per_code_takes_the_last_clean_edge():
    strobe = np.arange(10) * 250e-12
    delays = np.array([300, 300, 300, 300, 310, 310, 310, 310, 321, 321]) * 1e-12
    clock = strobe + delays
    changes = np.array([0, 1000, 2000, 2600]) * 1e-12
    assert ch.delay_per_code(strobe, clock, changes, 100e-12) == pytest.approx(
        [300e-12, 310e-12, 321e-12])


def test_delay_per_code_survives_a_lost_edge_over_a_period():
    strobe = np.arange(16) * 250e-12
    delays = np.where(np.arange(16) < 8, 380e-12, 392e-12)
    clock = np.delete(strobe + delays, 7)
    changes = np.array([0, 2000, 3900]) * 1e-12
    assert ch.delay_per_code(strobe, clock, changes, 100e-12) == pytest.approx([380e-12, 392e-12])


def test_delay_per_code_with_expected_delays_across_a_large_jump():
    # from 180 ps to 350 ps: more than half a period, so continuity would pair wrongly
    strobe = np.arange(24) * 250e-12
    delays = np.where(strobe < 2000e-12, 180e-12, 350e-12)
    clock = strobe + delays
    changes = np.array([0, 2000, 5500]) * 1e-12
    assert ch.delay_per_code(strobe, clock, changes, 100e-12, expected=[185e-12, 340e-12]) == pytest.approx(
        [180e-12, 350e-12])
    assert ch.delay_per_code(strobe, clock, changes, 100e-12)[1] == pytest.approx(100e-12)


def test_delay_per_code_rejects_bad_order_and_empty_hold():
    strobe = np.arange(4) * 250e-12
    with pytest.raises(measure.MeasureError):
        ch.delay_per_code(strobe, strobe - 1e-12, [0, 1e-9], 0)
    with pytest.raises(measure.MeasureError):
        ch.delay_per_code(strobe, strobe + 900e-12, [0, 1e-9], 0)
    with pytest.raises(measure.MeasureError):
        ch.delay_per_code([], strobe, [0, 1e-9], 0)


def test_delay_per_code_marks_a_code_that_stops_the_strobe():
    strobe = np.arange(16) * 250e-12
    clock = strobe[:8] + 300e-12
    changes = np.array([0, 2000, 3900]) * 1e-12
    with pytest.raises(measure.MeasureError):
        ch.delay_per_code(strobe, clock, changes, 100e-12)
    delays = ch.delay_per_code(strobe, clock, changes, 100e-12, strict=False)
    assert delays[0] == pytest.approx(300e-12) and np.isnan(delays[1])


def test_replayed_strobe_keeps_the_measured_crossings():
    phase = np.arange(params.STROBE_PS) * PS
    edge = 30e-12
    wave = 0.35 + 0.35 * np.clip((np.abs(phase - 125e-12) - 62.5e-12) / -edge + 0.5, -0.5, 0.5) * 2
    wave = np.clip(wave, 0.0, 0.7)
    text = ch.replay_sources(wave, 0.7 - wave, ["p0_"])
    line = [row for row in text.splitlines() if row.startswith("breplay_t")][0]
    expression = line.split("v=", 1)[1].replace("cos(", "np.cos(").replace("sin(", "np.sin(")
    t = np.arange(0, 500e-12, 0.25e-12)
    replay = eval(expression, {"np": np, "time": t})
    measured = np.interp(np.mod(t, ch.STROBE_PERIOD), phase, wave, period=ch.STROBE_PERIOD)
    rising = measure.crossings(t, replay, 0.35)
    assert rising == pytest.approx(measure.crossings(t, measured, 0.35), abs=0.3e-12)
    assert np.abs(replay - measured).max() < 0.02
    assert "rreplay_c_p0_ replay_c p0_dqs_c_rx 1" in text


def test_holds_cover_the_bound_and_grow_with_code():
    held = ch.holds([0, 127])
    assert held[0] == pytest.approx(ch.CODE_SETTLE + ch.STROBE_PERIOD + ch.DELAY_BOUND)
    assert held[1] - held[0] == pytest.approx(127 * ch.DELAY_BOUND_PER_CODE)
    measured = ch.holds([16, 64], [140e-12, 280e-12])
    assert measured[1] - measured[0] == pytest.approx(140e-12 * (1 + ch.DELAY_MARGIN))
    assert measured[0] > ch.CODE_SETTLE + ch.STROBE_PERIOD + 140e-12


def test_fill_offsets_takes_the_nearest_passing_code():
    offsets, passing = ch.fill_offsets([1.0e-12, 5.0e-12, np.nan])
    assert offsets == pytest.approx([1.0e-12, 5.0e-12, 5.0e-12]) and passing == 2
    offsets, passing = ch.fill_offsets([np.nan, -2.0e-12, 7.0e-12])
    assert offsets == pytest.approx([-2.0e-12, -2.0e-12, 7.0e-12]) and passing == 2
    offsets, passing = ch.fill_offsets([3.0e-12, 4.0e-12, 6.0e-12])
    assert offsets == pytest.approx([3.0e-12, 4.0e-12, 6.0e-12]) and passing == 3
    with pytest.raises(measure.MeasureError):
        ch.fill_offsets([np.nan, np.nan, np.nan])


def test_fill_curve_extends_codes_that_pass_no_edge():
    codes = params.CLOCK_CODES
    delays = 100e-12 + 3e-12 * np.array(codes, dtype=float)
    delays[-1] = np.nan
    filled, passing = ch.fill_curve(codes, delays)
    assert passing == 16
    assert filled[-1] == pytest.approx(100e-12 + 3e-12 * 127)
    delays[0] = np.nan
    with pytest.raises(measure.MeasureError):
        ch.fill_curve(codes, delays)


# SLICER OFFSET SEARCH
def search(trip, level=0.35):
    decisions = []
    value = level
    for k in range(ch.SAR_STEPS):
        decision = int(value > trip)
        decisions.append(decision)
        value -= ch.SAR_FIRST / 2 ** k * (2 * decision - 1)
    return decisions


@pytest.mark.parametrize("offset", [-0.0437, -0.0051, 0.0, 0.0123, 0.0915])
def test_sar_trip_finds_a_known_trip_of_either_sign(offset):
    trip, inputs = ch.sar_trip(0.35, search(0.35 + offset))
    assert trip - 0.35 == pytest.approx(offset, abs=0.26e-3)
    assert inputs[0] == 0.35 and inputs[1] == pytest.approx(0.35 + np.sign(offset or 1) * 0.064)


def test_sar_trip_fails_when_clipped_or_garbled():
    with pytest.raises(measure.MeasureError):
        ch.sar_trip(0.35, search(0.35 + 0.2))
    with pytest.raises(measure.MeasureError):
        ch.sar_trip(0.35, search(0.35 - 0.2))
    with pytest.raises(measure.MeasureError):
        ch.sar_trip(0.35, [1, 0, -1, 1])
    with pytest.raises(measure.MeasureError):
        ch.sar_trip(0.35, [])


def offset_record(trips, vdd=0.7, level=0.35):
    """Waveforms of the offset deck with ideal slicers whose trips are given."""
    edges = ch.sar_clock(np.arange(-1, ch.SAR_STEPS)) + 8e-12
    t = np.arange(0, edges[-1] + ch.SAR_READ + 2e-12, 0.5e-12)
    clock = np.zeros(t.shape)
    for edge in edges:
        clock[(t >= edge - 8e-12) & (t < edge + 117e-12)] = vdd
    data = {"v(ck_s)": clock}
    for (pin, side), trip in trips.items():
        node = f"p{pin}{side}"
        decided = search(trip, level)
        inputs = ch.sar_trip(level, decided)[1]
        vin = np.full(t.shape, level)
        q = np.zeros(t.shape)
        for k, edge in enumerate(edges[1:]):
            vin[t >= edge - 90e-12] = inputs[k]
            q[t >= edge + 40e-12] = vdd * decided[k]
        data[f"v(in_{node})"] = vin
        data[f"v(q_{node})"] = q
        data[f"v(qb_{node})"] = vdd - q
    return t, data


def test_measure_offsets_reads_every_pin_and_slicer():
    trips = {(pin, side): 0.35 + 0.004 * pin - (0.01 if side == "o" else 0)
             for pin in range(params.PINS) for side in ("e", "o")}
    t, data = offset_record(trips)

    class Job:
        level = 0.35
        point = type("P", (), {"vdd": 0.7})()
    found = ch.measure_offsets(Job, t, data)
    for key, trip in trips.items():
        assert found[key] == pytest.approx(trip - 0.35, abs=0.26e-3)
    data["v(in_p3e)"] = data["v(in_p3e)"] + 5e-3
    with pytest.raises(measure.MeasureError):
        ch.measure_offsets(Job, t, data)


def test_offsets_take_each_pins_dac_error():
    lane = 0.07 + 0.8 * 0.7 / 127 * np.arange(128)
    pins = {(pin, side): lane[list(params.PIN_CODES)] + (0.001 * pin if side == "o" else 0.0)
            for pin in range(params.PINS) for side in ("e", "o")}
    trips = {key: [0.002, 0.003, 0.004] for key in pins}
    out = ch.offsets_in_frame(trips, lane, pins)
    assert out[(0, "e")] == pytest.approx([0.002, 0.003, 0.004])
    assert out[(4, "o")] == pytest.approx([0.006, 0.007, 0.008])
    pins[(0, "e")] = pins[(0, "e")] + 1e-3
    with pytest.raises(measure.MeasureError):
        ch.offsets_in_frame(trips, lane, pins)


# VREF DAC
def test_settle_tau_known_answer_both_directions():
    t = np.arange(0, 8e-9, 1e-12)
    rise = 0.07 + 0.56 * (1 - np.exp(-np.clip(t - 1e-9, 0, None) / 1.3e-9))
    assert ch.settle_tau(t, rise, 1e-9, 0.07, 0.63) == pytest.approx(1.3e-9, rel=1e-3)
    fall = 0.63 - 0.56 * (1 - np.exp(-np.clip(t - 1e-9, 0, None) / 0.65e-9))
    assert ch.settle_tau(t, fall, 1e-9, 0.63, 0.07) == pytest.approx(0.65e-9, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        ch.settle_tau(t, np.full(t.shape, 0.07), 1e-9, 0.07, 0.63)


def test_measure_dac_checks_codes_and_monotonic_ladder():
    class Job:
        name = "dac"
        codes = np.arange(128)
        pins = [0]
    figures = {f"dac_vref_0_e_{code}": 0.07 + 0.0044 * code for code in range(128)}
    found = ch.measure_dac(Job, figures)
    assert found[(0, "e")][64] == pytest.approx(0.07 + 0.0044 * 64)
    figures["dac_vref_0_e_40"] = figures["dac_vref_0_e_39"]
    with pytest.raises(measure.MeasureError):
        ch.measure_dac(Job, figures)
    del figures["dac_vref_0_e_40"]
    with pytest.raises(measure.MeasureError):
        ch.measure_dac(Job, figures)


def test_dac_decks_set_each_code_before_its_operating_point(tmp_path):
    point = ch.points_of(ch.local_setup("tt", None, tmp_path), 1)[0]
    text = ch.dac_pins_job(point).text
    block = text.split("alter vd0 dc=0\nalter vd1 dc=0\nalter vd2 dc=0\nalter vd3 dc=0\nalter vd4 dc=0.7")[1]
    assert block.split("op\n")[0] == "\nalter vd5 dc=0\nalter vd6 dc=0\n"
    assert 'echo "dac_vref_8_o_16 = $&v(vref_8_o)" >> levels.txt' in text
    assert ".options klu" not in text


# DECKS
def test_point_sets_temperature_and_supply_after_the_header(tmp_path):
    setup = ch.local_setup("tt", None, tmp_path)
    point = ch.Point(setup, 2, 95.0, 0.665)
    text = point.deck("probe", "vtx vdd_tx 0 0.665\n", "op")
    lines = text.splitlines()
    include = next(i for i, line in enumerate(lines) if line.startswith(".include"))
    assert lines[include + 1:include + 3] == [".temp 95", ".param vdd=0.665"]
    assert not any(line.startswith(".param") and "pass" in line for line in lines[include + 1:])


def test_transmitter_decks_skip_gmin_stepping_and_others_keep_it(tmp_path):
    point = ch.points_of(ch.local_setup("tt", None, tmp_path), 1)[0]

    def optran(text):
        return [line for line in text.splitlines() if line.startswith("optran")]

    assert optran(ch.transmit_job(point).text) == ["optran 1 0 1 10p 20n 0"]
    assert optran(ch.offset_job(point, 0.5).text) == ["optran 1 1 1 10p 20n 0"]
    assert optran(ch.neighbour_job(point, "a").text) == ["optran 1 1 1 10p 20n 0"]


def test_pin_decks_draw_each_pins_seed_and_the_lane_seed_for_pin_zero(tmp_path):
    setup = ch.local_setup("tt", None, tmp_path)
    point = ch.points_of(setup, 1)[0]
    offsets = ch.offset_job(point, 0.5).text

    def drawn(text, copy, device):
        block = text.split(f".subckt {copy} ")[1].split(".ends")[0]
        return [line for line in block.splitlines() if line.startswith(device)][0].split("delvtrand=")[1]

    lane = point.deck("lane", "xrx a b c " + " ".join(["d"] * 21) + " q qb qo qbo vdd_rx 0 desmo_rx\n", "op")
    assert drawn(offsets, "rx_slicer__xpin0_xslicer_e", "ntail_n") == drawn(
        lane, "rx_slicer__xrx_xslicer_e", "ntail_n")
    assert drawn(offsets, "rx_slicer__xpin1_xslicer_e", "ntail_n") != drawn(
        offsets, "rx_slicer__xpin0_xslicer_e", "ntail_n")
    transmit = ch.transmit_job(point).text
    for block in ("tx_clkbuf__xtx_xclkbuf0", "tx_leg__xtx_xdrv_xleg_b0", "tx_ser4_latch__xtx_xser_b0_xmaster0"):
        assert "delvtrand=" in transmit.split(f".subckt {block} ")[1].split(".ends")[0]


def test_clock_decks_stand_in_for_the_dacs_and_keep_the_lane_draws(tmp_path):
    setup = ch.local_setup("tt", None, tmp_path)
    point = ch.points_of(setup, 1)[0]
    strobe = np.zeros(250)
    transmit = {"strobe_t": strobe, "strobe_c": strobe}
    text = ch.strobe_job(point, transmit, [1, 2], params.PIN_CODES, "pins_1", np.full(3, 300e-12)).text
    receivers = [line for line in text.splitlines() if line.startswith("xpin")]
    assert [line.split()[-1] for line in receivers] == ["desmo_rx_clock__xpin1", "desmo_rx_clock__xpin2"]
    clock = text.split(".subckt desmo_rx_clock__xpin1 ")[1].split(".ends")[0]
    assert clock.count("desmo_dac_standin") == 2 and "rx_vref_dac" not in clock
    copies = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt rx_vref_dac__")]
    assert copies == []
    lane = point.deck("lane", "xpin1 a b c " + " ".join(["d"] * 21) + " q qb qo qbo vdd_rx 0 desmo_rx\n", "op",
                      seeds={"xpin1": 2})

    def drawn(deck, copy):
        block = deck.split(f".subckt {copy} ")[1].split(".ends")[0]
        return [line.split("delvtrand=")[1] for line in block.splitlines() if "delvtrand=" in line]

    assert drawn(text, "rx_dline__xpin1_xdline") == drawn(lane, "rx_dline__xpin1_xdline")
    with pytest.raises(measure.MeasureError):
        ch.clock_receiver(setup.levels.replace("xdac_o", "* xdac_o"))


def test_step_codes_hold_each_code_once():
    codes, launches = ch.step_codes()
    assert [codes[n] for n in launches] == list(range(1, 8))
    assert all(codes[n - 1] == 0 for n in launches)
    for n in launches:
        assert np.all(codes[n:n + ch.HOLD_UI] == codes[n])
        assert np.all(codes[n + ch.HOLD_UI:n + ch.HOLD_UI + ch.ZERO_UI] == 0)


# PARAMETER FILE
def point_record(scale=1.0):
    record = {}
    for name, count in params.point_records():
        record[name] = scale * np.arange(count, dtype=float) / 7 - 3.25
    record["temp"] = 25.0
    record["vdd"] = 0.7
    return record


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "tt.params"
    params.write(path, "tools/corner.py characterise --corner tt --points 3", "tt", 0.7,
                 [point_record(), point_record(2.0), point_record(3.0)])
    text = path.read_text().splitlines()
    assert text[0] == "# generated by tools/corner.py characterise --corner tt --points 3"
    assert text[1:5] == ["corner 1 0", "points 1 3", "vdd_corner 1 0.7", "vdd_step 1 0.665"]
    values = params.read(path)
    assert values["p1.step_3"][7] == pytest.approx(2.0 * 7 / 7 - 3.25, abs=1e-4)
    assert values["p2.pin8.offset_o"].size == 3
    assert params.point(values, 0)["temp"] == 25.0
    assert len(values) == 4 + 3 * len(params.point_records())


@pytest.mark.parametrize("garble", ["header", "count", "missing", "twice", "nan", "points", "word"])
def test_garbled_parameter_files_fail(tmp_path, garble):
    path = tmp_path / "tt.params"
    params.write(path, "tools/corner.py characterise --corner tt --points 1", "tt", 0.7, [point_record()])
    lines = path.read_text().splitlines()
    if garble == "header":
        lines[0] = "# made by hand"
    elif garble == "count":
        lines[7] = lines[7].replace(" 2500 ", " 2499 ", 1)
    elif garble == "missing":
        lines = [line for line in lines if not line.startswith("p0.dac_tau")]
    elif garble == "twice":
        lines.append(lines[-1])
    elif garble == "nan":
        lines[-1] = "p0.dac_tau 1 nan"
    elif garble == "points":
        lines[2] = "points 1 2"
    else:
        lines[-1] = "p0.dac_tau 1 fast"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(params.ParamsError):
        params.read(path)


def test_write_refuses_a_short_or_infinite_record(tmp_path):
    record = point_record()
    record["clock_e"] = record["clock_e"][:16]
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "x", "c", "tt", 0.7, [record])
    record = point_record()
    record["dac"][3] = np.inf
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "x", "c", "tt", 0.7, [record])


def test_point_plan_and_clock_interpolation():
    assert params.point_plan("ss", 0.665, 95, 3) == [(0.0, 0.665), (95.0, 0.665), (95.0, 0.700)]
    assert params.point_plan("tt", 0.7, 25, 1) == [(25, 0.7)]
    curve = 100.0 + 3.0 * np.array(params.CLOCK_CODES)
    assert params.clock_at(curve, 12) == pytest.approx(136.0)
    assert params.clock_at(curve, 127) == pytest.approx(481.0)
    with pytest.raises(params.ParamsError):
        params.clock_at(curve, 128)
