"""Datasheet benches and pictures"""
import math

import numpy as np
import pytest

import clamp_curve
import datasheet
import reset_curve
import vl_power
from model import design
from rf_run import BenchError


def chain(volts, ohms):
    """Held currents of a chain that is a line of volts behind ohms."""
    return (volts - vl_power.HOLD_V) / ohms


def test_crossing_of_a_line():
    # 3 V behind 1 Mohm into 1 uA and the 10 Mohm meter: V (1/1M + 1/10M) = 2 uA
    volts, ohms = vl_power.crossing(chain(3.0, 1e6), 1e-6)
    assert volts == pytest.approx(2e-6 / 1.1e-6, abs=1e-9)
    assert ohms == pytest.approx(1 / 1.1e-6, rel=1e-9)


def test_crossing_below_and_above_the_grid():
    assert vl_power.crossing(chain(1.0, 1e6), 2e-6)[0] == -math.inf
    assert vl_power.crossing(chain(30.0, 1e6), 1e-6)[0] == math.inf


def test_preset_steps():
    # The imbalance falls by 1 nA a mV of preset, so the secant lands on the root at 1.2 V
    first = vl_power.next_preset([(1.0, 200.0)], 1e6)
    assert first == pytest.approx(1.2, abs=1e-12)
    second = vl_power.next_preset([(1.0, 200.0), (1.1, 100.0)], 5e5)
    assert second == pytest.approx(1.2, abs=1e-12)


def step_waveform(levels, slope=0.0):
    """V_L flat at each step's level (plus a slope in V/s), shunts at the feed less 0.1 uA."""
    stop = clamp_curve.steps()[-1][2]
    t = np.arange(stop + 1) * clamp_curve.TIME_STEP_S
    v_l, shunt = np.zeros_like(t), np.zeros_like(t)
    # Later steps first, so that a step's last point keeps its own level
    for (feed, begin, end), level in reversed(list(zip(clamp_curve.steps(), levels))):
        inside = (t >= begin * clamp_curve.TIME_STEP_S) & (t <= end * clamp_curve.TIME_STEP_S)
        v_l[inside] = level + slope * (t[inside] - begin * clamp_curve.TIME_STEP_S)
        shunt[inside] = feed - 0.1e-6
    return t, v_l, shunt


def test_clamp_steps_known_levels():
    levels = np.linspace(1.0, 1.3, len(clamp_curve.FEEDS_A))
    rows = clamp_curve.step_figures(*step_waveform(levels))
    assert [row[0] for row in rows] == list(clamp_curve.FEEDS_A)
    assert [row[1] for row in rows] == pytest.approx(list(levels), abs=1e-9)
    assert rows[-1][2] == pytest.approx(clamp_curve.FEEDS_A[-1] - 0.1e-6, rel=1e-9)
    assert all(abs(row[3]) < 1e-9 for row in rows)


def test_clamp_drift_sign():
    # 1 V/s over a 20 us window at the steps of 400 points: +0.02 mV, falling gives its negative
    rising = clamp_curve.step_figures(*step_waveform(np.ones(len(clamp_curve.FEEDS_A)), 1.0))
    falling = clamp_curve.step_figures(*step_waveform(np.ones(len(clamp_curve.FEEDS_A)), -1.0))
    window = clamp_curve.STEP_POINTS * clamp_curve.WINDOW * clamp_curve.TIME_STEP_S
    assert rising[-1][3] == pytest.approx(window * 1e3, rel=0.05)
    assert falling[-1][3] == pytest.approx(-window * 1e3, rel=0.05)


def test_clamp_steps_fail_on_a_short_waveform():
    t, v_l, shunt = step_waveform(np.ones(len(clamp_curve.FEEDS_A)))
    with pytest.raises(BenchError):
        clamp_curve.step_figures(t[:1000], v_l[:1000], shunt[:1000])


def ramp(release, fall, top=1.2, bottom=0.0, points=4001):
    """V_L up to top and down to bottom; RST_N follows V_L from release up to fall down."""
    up, down = np.linspace(0, top, points), np.linspace(top, bottom, points)
    v_l = np.concatenate([up, down])
    t = np.arange(v_l.size) * 1e-6
    high = np.concatenate([up >= release, down >= fall])
    return t, v_l, np.where(high, v_l, 0.0)


def test_reset_crossings_both_orders():
    # RST_N jumps from 0 to V_L, so the crossing lies between two samples at the threshold
    release, fall = reset_curve.crossings(*ramp(0.90, 0.66))
    assert release == pytest.approx(0.90, abs=1e-3)
    assert fall == pytest.approx(0.66, abs=1e-3)
    release, fall = reset_curve.crossings(*ramp(0.70, 0.85))
    assert release == pytest.approx(0.70, abs=1e-3)
    assert fall == pytest.approx(0.85, abs=1e-3)


def test_reset_without_a_fall_or_a_rise():
    release, fall = reset_curve.crossings(*ramp(0.9, 0.3, bottom=0.5))
    assert release == pytest.approx(0.9, abs=1e-3) and fall is None
    with pytest.raises(BenchError):
        reset_curve.crossings(*ramp(2.0, 2.0))


def test_vl_power_record_parsing():
    lines = ["Written by make vl-power (Makefile) on commit abc1234",
             "vl_power point -20 dBm 1 uA: V_L 0.9748 V, drift -0.010 mV, imbalance -1.9 nA, 3 runs",
             "vl_power point -17.5 dBm 2 uA: V_L 1.4896 V, drift -0.000 mV, imbalance -0.1 nA, 3 runs",
             "vl_power point -15 dBm unloaded: dropped, the held chain meets the load above 2.2 V (above 2 V)",
             "vl_power point -20 dBm 2 uA: not run, the held chain gives less than the load at 0.05 V"]
    points, dropped, not_run = datasheet.vl_power_points(lines)
    assert points[1e-6] == [(-20.0, 0.9748)]
    assert points[2e-6] == [(-17.5, 1.4896)]
    assert points[0.0] == [] and dropped == 1 and not_run == 1
    assert datasheet.record_commit(lines) == "abc1234"
    with pytest.raises(datasheet.RecordError):
        datasheet.vl_power_points(lines[:1] + ["vl_power point garbled"])
    with pytest.raises(datasheet.RecordError):
        datasheet.vl_power_points(lines + ["vl_power point -10 dBm 1 uA: V_L none"])


def test_corner_sections():
    lines = ["head", "== tt", "clamp_curve point 0.1 uA: V_L 1.0298 V, shunts 0.0000 uA, drift -0.006 mV over the last tenth",
             "== ff_hot", "clamp_curve point 100 uA: V_L 1.2597 V, shunts 99.8 uA, drift +8.684 mV over the last tenth"]
    table = datasheet.clamp_points(lines)
    assert table == {"tt": [(pytest.approx(1e-7), 1.0298, -0.006)], "ff_hot": [(pytest.approx(1e-4), 1.2597, 8.684)]}
    with pytest.raises(datasheet.RecordError):
        datasheet.clamp_points(["head", "== tt", "nothing here"])


def test_missing_record(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RECORDS", tmp_path)
    with pytest.raises(datasheet.RecordError):
        datasheet.read_record("vl_power.txt")


def test_model_with_the_meter():
    i_s, n_phi_t = design.diode("tt")
    with_meter = datasheet.multiplier_vl(-20, 1e-6, i_s, n_phi_t)
    bare = datasheet.field.predict(-20, 1e-6, i_s, n_phi_t, "tt", housekeeping=0.0).v_l
    assert 0.5 < with_meter < bare
    # Code 16 at -15 dBm: the model's V_L lies above the clamp, so the clamp sets the output
    assert datasheet.tag_efficiency_pct(16, i_s, n_phi_t) == pytest.approx(
        100 * design.CLAMP_V * 16 * design.SINK_LSB_A / 10 ** -4.5, rel=1e-9)
