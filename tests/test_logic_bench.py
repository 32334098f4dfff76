"""Reference search, readers and checks of the logic bench"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench as bench  # noqa: E402

CASES = ROOT / "tests/cases"
LSB = 0.28e-3


def read(name):
    return (CASES / name).read_text()


def peaked(peak, top=0.3, slope=2e-3):
    """Levels falling by slope per code on either side of a peak."""
    return [top - slope * abs(code - peak) for code in range(16)]


# Trim and reference search

def test_trim_settles_below_zero():
    assert bench.sar_trim(0.1e-3, LSB) == 31
    assert bench.sar_trim(-1e-3, LSB) == 35
    assert bench.sar_trim(1e-3, LSB) == 28
    assert bench.sar_trim(-1e-3, 2 * LSB) == 33


def test_trim_saturates_at_both_ends():
    assert bench.sar_trim(20e-3, LSB) == 0
    assert bench.sar_trim(-20e-3, LSB) == 63
    assert bench.residual(20e-3, LSB, 0) == pytest.approx(20e-3 - 32 * LSB)
    assert bench.residual(-20e-3, LSB, 63) == pytest.approx(-20e-3 + 31 * LSB)


def test_search_climbs_up_to_the_peak():
    search = bench.reference_search(peaked(9), 0.14, 0.1e-3, LSB)
    assert search.tone_ok and search.trim == 31
    assert search.steps == [(8, True), (9, True), (10, False)]
    assert (search.final, search.done_clock) == (9, 25)


def test_search_turns_once_and_climbs_down():
    search = bench.reference_search(peaked(3), 0.14, 0.1e-3, LSB)
    assert search.steps == [(8, False), (6, True), (5, True), (4, True), (3, True), (2, False)]
    assert (search.final, search.done_clock) == (3, 34)


@pytest.mark.parametrize("peak", [0, 15])
def test_longest_searches_take_40_clocks(peak):
    search = bench.reference_search(peaked(peak), 0.14, 0.1e-3, LSB)
    assert (search.final, search.done_clock) == (peak, 40)


def test_residual_threshold_above_the_step_ties_both_ways():
    search = bench.reference_search(peaked(9), 0.14, 12e-3, LSB)
    assert search.trim == 0
    assert search.steps == [(8, False), (6, False)]
    assert (search.final, search.done_clock) == (7, 22)


def test_tie_after_wins_ends_the_climb():
    levels = [0.2 + 0.01 * code - 0.0004 * code * code for code in range(16)]
    steps = [levels[code + 1] - levels[code] for code in range(7, 12)]
    search = bench.reference_search(levels, 0.14, (steps[1] * steps[2]) ** 0.5 + 32 * LSB, LSB)
    assert search.steps == [(8, True), (9, True), (10, False)]
    assert search.final == 9


def test_tone_below_margin_fails_the_check():
    weak = [0.14 + 1e-3] * 16
    strong = [0.14 + 3e-3] * 16
    assert not bench.reference_search(weak, 0.14, 0.1e-3, LSB).tone_ok
    assert bench.reference_search(weak, 0.14, 0.1e-3, LSB).done_clock == 13
    assert bench.reference_search(strong, 0.14, 0.1e-3, LSB).tone_ok


def test_decision_near_its_boundary_cannot_be_checked():
    with pytest.raises(bench.BenchError):
        bench.reference_search(peaked(9, slope=0.2e-3), 0.14, 0.1e-3, LSB)
    with pytest.raises(bench.BenchError):
        bench.reference_search(peaked(9)[:15], 0.14, 0.1e-3, LSB)


def test_expected_outputs_per_clock():
    search = bench.reference_search(peaked(9), 0.14, 0.1e-3, LSB)
    reset = bench.expected_clocks(search, "reset", 4, 30)
    enable = bench.expected_clocks(search, "enable", 4, 30)
    assert [row["code"] for row in reset[:4]] == [15, 15, 15, 7]
    assert [row["code"] for row in enable[:4]] == [4, 4, 15, 7]
    assert [row["den"] for row in enable[:3]] == [0, 1, 1]
    assert reset[3:] == enable[3:]
    assert [clock for clock, row in enumerate(reset) if row["take"]] == [19, 22]
    assert [reset[clock]["code"] for clock in (16, 19, 22, 25)] == [8, 9, 10, 9]
    assert [reset[clock]["trim"] for clock in (9, 10, 12, 13)] == [31, 38, 38, 31]
    assert [reset[clock]["done"] for clock in (24, 25)] == [0, 1]
    assert reset[25]["den"] == 0 and reset[25]["calok"] == 1


# Readers

def test_vcd_read_in_seconds():
    trace = bench.parse_vcd(read("logic_trace.vcd"))
    assert bench.rising_edges(trace["xloop.dclk"], 0) == pytest.approx([10.32e-9, 60.32e-9])
    assert bench.rising_edges(trace["xloop.dclk"], 20e-9) == pytest.approx([60.32e-9])
    assert bench.value_at(trace["xloop.dtake"], 39e-9) == "0"
    assert bench.value_at(trace["xloop.dtake"], 41e-9) == "1"
    assert bench.value_at(trace["xloop.dtake"], 95e-9) == "0"
    slow = bench.parse_vcd(read("logic_trace_ps.vcd"))
    assert bench.rising_edges(slow["xloop.dclk"], 0)[0] == pytest.approx(10.32e-6)


@pytest.mark.parametrize("name", ["logic_trace_unknown_id.vcd", "logic_trace_no_definitions.vcd"])
def test_garbled_vcd_fails(name):
    with pytest.raises(bench.BenchError):
        bench.parse_vcd(read(name))


def test_value_before_any_change_fails():
    with pytest.raises(bench.BenchError):
        bench.value_at([(5e-9, "1")], 1e-9)


def test_mismatch_reported_once_per_signal():
    expected = [{"code": 7, "done": 0}, {"code": 8, "done": 0}, {"code": 9, "done": 1}]
    seen = [{"code": 7, "done": 0}, {"code": 7, "done": 0}, {"code": 7, "done": 1}]
    assert bench.compare_clocks(expected, seen) == [("code", 1, 8, 7)]
    assert bench.compare_clocks(expected, seen, first=3) == []


def test_levels_read_per_table():
    levels, quiet = bench.parse_levels(read("logic_levels.txt"), 1)
    assert quiet == pytest.approx(0.14)
    assert levels[0][9] == pytest.approx(0.2095)
    assert max(range(16), key=lambda code: levels[0][code]) == 9


def test_missing_level_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_levels(read("logic_levels_short.txt"), 1)
    with pytest.raises(bench.BenchError):
        bench.parse_levels(read("logic_levels.txt"), 2)


def test_reset_summary_read():
    assert bench.parse_reset(read("logic_reset.log")) == 6


@pytest.mark.parametrize("name", ["logic_reset_crashed.log", "logic_reset_unchecked.log"])
def test_reset_without_summary_or_checks_fails(name):
    with pytest.raises(bench.BenchError):
        bench.parse_reset(read(name))


# Case set-up and figures

def test_peak_shift_takes_the_clearest_peak():
    table = [(-10, peaked(4, slope=1e-3)), (-20, peaked(4, slope=3e-3)), (-30, peaked(5))]
    assert bench.peak_shift(table, 4) == -20
    assert bench.peak_shift(list(reversed(table)), 4) == -20
    with pytest.raises(bench.BenchError):
        bench.peak_shift(table, 12)


def test_tie_threshold_between_the_steps_that_differ_most():
    assert bench.tie_threshold([8, 7, 6, 3, 2]) == pytest.approx(18 ** 0.5)
    assert bench.tie_threshold([8, 7, 6, 5.9, 2]) == pytest.approx((5.9 * 2) ** 0.5)


def test_summary_picks_longest_and_shortest_in_both_orders():
    first = bench.summary(0, ["a"], [25, 40, 13], [125e-9, 75e-9])
    second = bench.summary(0, ["a"], [13, 40, 25], [75e-9, 125e-9])
    assert first == second
    assert first["longest_clocks"] == 40 and first["enable_lead_ns"] == "75.0" and first["failures"] == 1


def test_summary_without_calibrations_fails():
    with pytest.raises(bench.BenchError):
        bench.summary(0, [], [], [])


def test_timeline_places_events_between_edges():
    run = bench.Run("case", 0, 0.1e-3, 0.5, [("calibrate", "reset"), ("idle", [3, 9], 2), ("calibrate", "enable")], 5)
    rst, cal, bits, windows, stop = bench.timeline(run)
    assert [window.kind for window in windows] == ["calibrate", "idle", "calibrate"]
    assert [window.event for window in windows] == ["reset", "enable", "enable"]
    assert windows[0].time == pytest.approx(185.25e-9)
    assert windows[1].time == pytest.approx(185.25e-9 + 46 * 50e-9)
    assert windows[2].time == pytest.approx(windows[1].time + 6 * 50e-9)
    assert cal == [(0.0, 1), (windows[1].time, 0), (windows[2].time, 1)]
    assert [level for _, level in bits[0]] == [1, 1, 1]
    assert [level for _, level in bits[3]] == [0, 0, 1]
    assert windows[2].ext == 9


def test_model_instance_parameters_taken_from_the_loop():
    plain = "rport port 0 50\nnlna port out b0 b1 b2 b3 den quiet tone shift DET ampcal_fit\n"
    assert bench.model_instance(plain) == ""
    assert bench.model_instance(plain.replace("ampcal_fit", "ampcal_fit rf=0")) == "rf=0"
    with pytest.raises(bench.BenchError):
        bench.model_instance("rport port 0 50\n")
