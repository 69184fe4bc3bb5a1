"""Power-up measurements"""
import numpy as np
import pytest

import powerup
import powerup_rf
import rf_run
from conftest import ROOT

CASES = ROOT / "tests" / "cases"


def waveform(rises=(), falls=(), level=1.2, stop=100e-6, points=2001):
    """V_L at a flat level after a 10 us ramp; RST_N follows V_L while high."""
    t = np.linspace(0, stop, points)
    v_l = np.minimum(level, t / 10e-6 * level)
    high = np.zeros_like(t, dtype=bool)
    for when in sorted([(when, True) for when in rises] + [(when, False) for when in falls]):
        high[t >= when[0]] = when[1]
    return t, v_l, np.where(high, v_l, 0.0)


def test_release_from_a_written_case():
    t, (v_l, rst_n) = rf_run.read_data(CASES / "powerup_release.txt", 2)
    released, volts, when = powerup.release(t, v_l, rst_n)
    # RST_N - V_L/2 - 0.1 V goes from -0.7 V at 39 us to +0.5 V at 41 us
    assert released
    assert volts == pytest.approx(1.2, abs=1e-9)
    assert when == pytest.approx(39e-6 + 2e-6 * 0.7 / 1.2, abs=1e-12)


def test_release_voltage_on_the_ramp():
    # 5 us into a 10 us ramp to 1.2 V: 0.6 V
    released, volts, when = powerup.release(*waveform(rises=[5e-6]))
    assert released and volts == pytest.approx(0.6, abs=0.02) and when == pytest.approx(5e-6, abs=0.1e-6)


def test_release_that_falls_again_is_no_release():
    released, volts, _ = powerup.release(*waveform(rises=[20e-6], falls=[60e-6]))
    assert not released and volts == pytest.approx(1.2, abs=1e-3)
    # a second rise after the fall still counts as no clean release
    released, _, _ = powerup.release(*waveform(rises=[20e-6, 80e-6], falls=[60e-6]))
    assert not released


def test_no_rise_is_no_release():
    assert powerup.release(*waveform()) == (False, None, None)


def test_release_after_a_given_time():
    t, v_l, rst_n = waveform(rises=[20e-6, 80e-6], falls=[60e-6])
    released, volts, when = powerup.release(t, v_l, rst_n, after=70e-6)
    assert released and when == pytest.approx(80e-6, abs=0.1e-6)


def test_fall_voltage_on_a_falling_rail():
    t = np.linspace(0, 20e-6, 2001)
    v_l = np.clip(1.2 - 0.1e6 * np.maximum(t - 5e-6, 0), 0, None)
    # reset falls where V_L passes 0.7 V, 10 us after the fall begins at 5 us
    rst_n = np.where(v_l > 0.7, v_l, 0.0)
    when, volts = powerup.first_fall(t, v_l, rst_n)
    assert volts == pytest.approx(0.7, abs=0.01)
    assert when == pytest.approx(10e-6, abs=0.1e-6)
    assert powerup.first_fall(t, v_l, rst_n, after=15e-6) is None


def test_rst_n_must_clear_half_of_v_l():
    # RST_N at 0.65 of V_L is 0.1 V above half at 1.0 V, and short of it at 0.5 V
    t = np.linspace(0, 1, 3)
    assert powerup.crossings(t, [1.0, 1.0, 1.0], [0.0, 0.61, 0.61])[0][1] == "rise"
    assert powerup.crossings(t, [0.5, 0.5, 0.5], [0.0, 0.32, 0.32]) == []


def test_drift_takes_the_last_tenth_with_its_sign():
    t = np.linspace(0, 100e-6, 1001)
    rising = 1.2 + 0.01 * t / 100e-6
    assert powerup.drift_mv(t, rising) == pytest.approx(1.0, rel=1e-6)
    assert powerup.drift_mv(t, rising[::-1]) == pytest.approx(-1.0, rel=1e-6)
    assert powerup.drift_mv(t, 1.2 + 0.02 * t / 100e-6) == pytest.approx(2.0, rel=1e-6)


def test_peak_in_the_last_five_percent():
    rising = np.linspace(0, 1, 100)
    assert powerup.peak_in_tail(rising)
    assert not powerup.peak_in_tail(rising[::-1])
    overshoot = np.concatenate([np.linspace(0, 1.3, 50), np.full(50, 1.2)])
    assert not powerup.peak_in_tail(overshoot)
    # the peak at index 95 of 100 lies in the last 5%, at 94 it does not
    for index, expected in ((95, True), (94, False)):
        series = np.zeros(100)
        series[index] = 1
        assert powerup.peak_in_tail(series) is expected


def test_garbled_or_short_waveforms_fail():
    with pytest.raises(rf_run.BenchError):
        rf_run.read_data(CASES / "powerup_garbled.txt", 2)
    with pytest.raises(rf_run.BenchError):
        rf_run.read_data(CASES / "missing.txt", 2)
    with pytest.raises(rf_run.BenchError):
        powerup.crossings([0.0], [1.0], [1.0])
    with pytest.raises(rf_run.BenchError):
        powerup.crossings([0.0, 1.0], [1.0, float("nan")], [0.0, 1.0])
    with pytest.raises(rf_run.BenchError):
        powerup.peak_in_tail([1.0])


def test_powerup_deck_feeds_the_line_through_its_resistor(tmp_path):
    deck = powerup.powerup_deck("h.spice", "n.spice", (6.4, 1.14e6), 2e-6, tmp_path / "d.txt")
    assert "vline line 0 pwl(0 0 1.000e-07 6.400000)" in deck
    assert "rline line vl 1.14e+06" in deck
    assert "bload vl 0 i={2e-06*max(0, min(1, v(vl)/0.1))}" in deck
    assert deck.count("cap_cmim w=57.7e-6 l=57.7e-6") == 4
    assert "junrect_housekeeping" in deck and " uic" in deck and "set num_threads=1" in deck


def test_brownout_deck_switches_the_lines_by_their_envelopes(tmp_path):
    deck = powerup.brownout_deck("h.spice", "n.spice", (6.4, 1.14e6), (33.0, 7e5), 2e-6, 300e-6, 305e-6, tmp_path / "d.txt", 500e-6)
    assert "(time-3.000000e-04)" in deck and "(time-3.050000e-04)" in deck
    assert "(6.400000-v(vl))/1.14e+06" in deck and "(33.000000-v(vl))/700000" in deck


def test_rf_powerup_figures_find_the_peak_and_release():
    period = 1 / 915e6
    cycles = 400
    t = np.linspace(0, cycles * period, cycles * 20 + 1)
    v_l = 1.2 * (1 - np.exp(-t / (40 * period))) + 0.2 * np.exp(-((t - 100 * period) / (20 * period)) ** 2)
    rst_n = np.where(t > 150 * period, v_l, 0.0)
    result = powerup_rf.figures(t, v_l, rst_n, period)
    assert result["peak_at_us"] == pytest.approx(100.5 * period * 1e6, abs=3 * period * 1e6)
    assert result["peak_in_tail"] == 0 and result["released"] == 1
    assert result["release_at_us"] == pytest.approx(150 * period * 1e6, abs=period * 1e6)
    still = powerup_rf.figures(t, 1.2 * t / t[-1], rst_n, period)
    assert still["peak_in_tail"] == 1 and still["vl_peak"] == pytest.approx(1.2 * (cycles - 0.5) / cycles, rel=1e-3)
    with pytest.raises(rf_run.BenchError):
        powerup_rf.figures(t[:2001], v_l[:2001], rst_n[:2001], period)


def test_rf_powerup_release_through_ripple_counts_once():
    period = 1 / 915e6
    cycles = 400
    t = np.linspace(0, cycles * period, cycles * 20 + 1)
    v_l = 1.2 + 0.02 * np.sin(2 * np.pi * t / period)
    rst_n = np.clip((t - 100 * period) / (240 * period), 0, 1) * 1.2
    assert not powerup.release(t, v_l, rst_n)[0]
    result = powerup_rf.figures(t, v_l, rst_n, period)
    assert result["released"] == 1
    assert result["release_at_us"] == pytest.approx(240 * period * 1e6, abs=2 * period * 1e6)


def test_rf_powerup_reset_that_falls_again_is_not_released():
    period = 1 / 915e6
    cycles = 400
    t = np.linspace(0, cycles * period, cycles * 20 + 1)
    v_l = 1.2 + 0.002 * np.sin(2 * np.pi * t / period)
    rst_n = np.where((t > 150 * period) & (t < 300 * period), 1.2, 0.0)
    assert powerup_rf.figures(t, v_l, rst_n, period)["released"] == 0


def gap_waveform(low=(), dip=1.2, level=1.2, stop=120e-6, points=12001):
    """V_L ramps to level in 10 us, dips linearly to dip from 50 to 53 us, jumps to 1.45 V at
    53.1 us for 1 us, then returns to level; RST_N rises at 20 us and follows V_L, except over the
    given (start, end) spans."""
    t = np.linspace(0, stop, points)
    v_l = np.minimum(level, t / 10e-6 * level)
    gap = (t >= 50e-6) & (t < 53.1e-6)
    v_l[gap] = level + (dip - level) * np.minimum(t[gap] - 50e-6, 3e-6) / 3e-6
    v_l[(t >= 53.1e-6) & (t < 54.1e-6)] = 1.45
    rst_n = np.where(t >= 20e-6, v_l, 0.0)
    for start, end in low:
        rst_n[(t >= start) & (t < end)] = 0.0
    return t, v_l, rst_n


def test_gap_figures_hold_and_miss():
    held = powerup.gap_figures(*gap_waveform(), 50e-6, 53e-6)
    assert held["released"] == 1 and held["judged"] == 1 and held["rst_high"] == 1
    # RST_N follows V_L, so its least margin over V_L/2 is half of the lowest V_L
    assert held["rst_margin_v"] == pytest.approx(0.6, abs=1e-3)
    assert held["vl_peak_v"] == pytest.approx(1.45) and held["vl_min_v"] == pytest.approx(1.2, abs=1e-3)
    missed = powerup.gap_figures(*gap_waveform(low=[(60e-6, 80e-6)]), 50e-6, 53e-6)
    assert missed["rst_high"] == 0 and missed["judged"] == 1
    assert missed["rst_margin_v"] == pytest.approx(-0.6, abs=1e-3)
    # a fall of RST_N between the release and the gap counts, though the margin is taken from the gap on
    early = powerup.gap_figures(*gap_waveform(low=[(30e-6, 40e-6)]), 50e-6, 53e-6)
    assert early["rst_high"] == 0 and early["rst_margin_v"] == pytest.approx(0.6, abs=1e-3)


def test_gap_figures_judge_only_above_the_floor():
    # the dip to 0.85 V lies below the 0.90 V floor, so a fall of reset there is not judged
    dipped = powerup.gap_figures(*gap_waveform(low=[(52e-6, 80e-6)], dip=0.85), 50e-6, 53e-6)
    assert dipped["judged"] == 0 and dipped["rst_high"] == 0
    assert dipped["vl_rise_v"] == pytest.approx(0.85, abs=2e-3) and dipped["vl_min_v"] == pytest.approx(0.85, abs=2e-3)
    kept = powerup.gap_figures(*gap_waveform(dip=0.95), 50e-6, 53e-6)
    assert kept["judged"] == 1 and kept["vl_rise_v"] == pytest.approx(0.95, abs=2e-3)


def test_gap_figures_without_a_release():
    t, v_l, rst_n = gap_waveform()
    late = np.where(t >= 55e-6, v_l, 0.0)
    figures = powerup.gap_figures(t, v_l, late, 50e-6, 53e-6)
    assert figures["released"] == 0 and figures["rst_high"] == 0 and figures["judged"] == 0
    # RST_N is still 0 V while V_L is at 1.45 V after the step
    assert figures["rst_margin_v"] == pytest.approx(-0.725, abs=1e-3)


def test_gap_peak_is_taken_after_the_step_alone():
    t, v_l, rst_n = gap_waveform()
    early = v_l.copy()
    early[(t >= 30e-6) & (t < 31e-6)] = 1.6
    assert powerup.gap_figures(t, early, rst_n, 50e-6, 53e-6)["vl_peak_v"] == pytest.approx(1.45)
    late = v_l.copy()
    late[(t >= 90e-6) & (t < 91e-6)] = 1.6
    assert powerup.gap_figures(t, late, rst_n, 50e-6, 53e-6)["vl_peak_v"] == pytest.approx(1.6)


def test_gap_run_that_ends_early_fails():
    t, v_l, rst_n = gap_waveform(stop=52e-6, points=5201)
    with pytest.raises(rf_run.BenchError):
        powerup.gap_figures(t, v_l, rst_n, 50e-6, 53e-6)


def test_gap_verdict_in_both_orders():
    held = {"released": 1, "judged": 1, "rst_high": 1}
    missed = {"released": 1, "judged": 1, "rst_high": 0}
    excused = {"released": 1, "judged": 0, "rst_high": 0}
    unreleased = {"released": 0, "judged": 0, "rst_high": 0}
    assert powerup.gap_verdict([held, excused]) == {"judged": 1, "rst_high": 1}
    assert powerup.gap_verdict([held, missed])["rst_high"] == 0
    assert powerup.gap_verdict([missed, held])["rst_high"] == 0
    assert powerup.gap_verdict([held, unreleased])["rst_high"] == 0
    assert powerup.gap_verdict([excused, excused]) == {"judged": 0, "rst_high": 0}
    with pytest.raises(rf_run.BenchError):
        powerup.gap_verdict([])


def test_gap_deck_switches_three_lines_on_their_edges(tmp_path):
    lines = [(4.7, 7.8e5), (1.98, 1.2e6), (26.4, 4.5e5)]
    deck = powerup.gap_deck("h.spice", "n.spice", lines, 2e-6, 300e-6, 3e-6, tmp_path / "d.txt", 403e-6)
    edge = 20 / 915e6
    assert f"{300e-6 + edge:.9e} 0)" in deck and f"{303e-6:.9e} 1 {303e-6 + edge:.9e} 0)" in deck
    assert f"{303e-6:.9e} 0 {303e-6 + edge:.9e} 1)" in deck
    assert "i={v(env_first)*max(0, 4.700000-v(vl))/780000}" in deck
    assert "i={v(env_gap)*max(0, 1.980000-v(vl))/1.2e+06}" in deck
    assert "i={v(env_second)*max(0, 26.400000-v(vl))/450000}" in deck
    assert "junrect_housekeeping" in deck and " uic" in deck


def arrival_waveform(rest=1.15, peak=1.5, gate=0.03, stop=120e-6, points=120001):
    """V_L at rest to 100 us, then a triangle to the peak at 100.2 us and back to 1.25 V at
    100.6 us; G at its rest until 100.1 us, then 0.7 V."""
    t = np.linspace(0, stop, points)
    v_l = np.full_like(t, rest)
    v_l[t < 10e-6] = rest * t[t < 10e-6] / 10e-6
    rise = (t >= 100e-6) & (t < 100.2e-6)
    v_l[rise] = rest + (peak - rest) * (t[rise] - 100e-6) / 0.2e-6
    fall = (t >= 100.2e-6) & (t < 100.6e-6)
    v_l[fall] = peak + (1.25 - peak) * (t[fall] - 100.2e-6) / 0.4e-6
    v_l[t >= 100.6e-6] = 1.25
    g = np.where(t < 100.1e-6, gate, 0.7)
    return t, v_l, g


def test_arrival_figures_known_answer():
    figures = powerup.arrival_figures(*arrival_waveform(), 100e-6)
    assert figures["vl_arrival_v"] == pytest.approx(1.15, abs=1e-6)
    assert figures["g_arrival_v"] == pytest.approx(0.03, abs=1e-6)
    assert figures["vl_peak_v"] == pytest.approx(1.5, abs=1e-3)
    assert figures["settle_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    # above 1.45 V from 100.171 us to 100.28 us: 0.109 us
    assert figures["above_us"] == pytest.approx(0.2 * 0.05 / 0.35 + 0.4 * 0.05 / 0.25, abs=2e-3)


def test_arrival_peak_is_taken_after_the_arrival_alone():
    t, v_l, g = arrival_waveform(peak=1.4)
    early = v_l.copy()
    early[(t >= 50e-6) & (t < 51e-6)] = 1.6
    figures = powerup.arrival_figures(t, early, g, 100e-6)
    assert figures["vl_peak_v"] == pytest.approx(1.4, abs=1e-3) and figures["above_us"] == 0
    late = v_l.copy()
    late[(t >= 110e-6) & (t < 111e-6)] = 1.6
    assert powerup.arrival_figures(t, late, g, 100e-6)["vl_peak_v"] == pytest.approx(1.6)


def test_arrival_drift_sign():
    t, v_l, g = arrival_waveform()
    rising = v_l + np.where(t > 80e-6, (t - 80e-6) * 100, 0.0)
    assert powerup.arrival_figures(t, rising, g, 100e-6)["settle_drift_mv"] == pytest.approx(2.0, abs=1e-3)
    falling = v_l - np.where(t > 80e-6, (t - 80e-6) * 100, 0.0)
    assert powerup.arrival_figures(t, falling, g, 100e-6)["settle_drift_mv"] == pytest.approx(-2.0, abs=1e-3)


def test_arrival_run_that_misses_the_arrival_fails():
    t, v_l, g = arrival_waveform(stop=99e-6, points=9901)
    with pytest.raises(rf_run.BenchError):
        powerup.arrival_figures(t, v_l, g, 100e-6)
    t, v_l, g = arrival_waveform()
    v_l[5000] = np.nan
    with pytest.raises(rf_run.BenchError):
        powerup.arrival_figures(t, v_l, g, 100e-6)
    with pytest.raises(rf_run.BenchError):
        powerup.arrival_figures(t, v_l[:-1], g, 100e-6)


def test_held_current_is_the_supply_draw():
    t = np.linspace(0, 200e-6, 2001)
    # the supply's current is negative while it feeds V_L: 150 nA over the last 50 us
    amps = np.where(t < 150e-6, -400e-9, -150e-9)
    assert powerup.held_current(t, amps) == pytest.approx(150e-9, rel=1e-3)
    assert powerup.held_current(t, -amps) == pytest.approx(-150e-9, rel=1e-3)
    with pytest.raises(rf_run.BenchError):
        powerup.held_current(t[:500], amps[:500])
    with pytest.raises(rf_run.BenchError):
        powerup.held_current(t, np.full_like(t, np.nan))


def test_hold_load_known_answer():
    # 4.7 V behind 784 kohm gives 4.528 uA at 1.15 V, of which 150 nA feeds the housekeeping
    assert powerup.hold_load((4.7, 784e3), 1.15, 150e-9) == pytest.approx((4.7 - 1.15) / 784e3 - 150e-9, rel=1e-9)
    assert powerup.hold_load((4.7, 784e3), 1.25, 150e-9) < powerup.hold_load((4.7, 784e3), 1.15, 150e-9)
    with pytest.raises(rf_run.BenchError):
        powerup.hold_load((1.1, 784e3), 1.15, 150e-9)


def test_arrival_deck_drops_the_load_as_the_line_arrives(tmp_path):
    lines = [(4.7, 7.8e5), (26.4, 4.5e5)]
    deck = powerup.arrival_deck("h.spice", "n.spice", lines, 4.4e-6, 350e-6, tmp_path / "d.txt", 450e-6)
    edge = 20 / 915e6
    assert f"venv_load env_load 0 pwl(0.000000000e+00 1 {350e-6:.9e} 1 {350e-6 + edge:.9e} 0)" in deck
    assert f"{350e-6:.9e} 1 {350e-6 + edge:.9e} 0)" in deck and f"{350e-6:.9e} 0 {350e-6 + edge:.9e} 1)" in deck
    assert "i={v(env_first)*max(0, 4.700000-v(vl))/780000}" in deck
    assert "i={v(env_second)*max(0, 26.400000-v(vl))/450000}" in deck
    assert "bload vl 0 i={v(env_load)*4.4e-06*max(0, min(1, v(vl)/0.1))}" in deck
    assert "v(xhk.xlim.g)" in deck and " uic" in deck


def test_hold_deck_holds_the_level(tmp_path):
    deck = powerup.hold_deck("h.spice", "n.spice", 1.15, tmp_path / "d.txt")
    assert "vsup sup 0 pwl(0 0 10e-6 1.150000)" in deck and "i(vsup)" in deck
    assert "bload vl 0 i={0*max(0, min(1, v(vl)/0.1))}" in deck
