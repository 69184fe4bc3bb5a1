"""Steps of the model_agreement bench"""
import numpy as np
import pytest

import model_agreement as bench
from model import design, field, fitter


def test_crossing_known_answer():
    # Chain falls 1 uA per volt from 1.5 uA at 0.25 V; a 1 uA load meets it at 0.75 V
    chain = 1.5e-6 - (bench.HOLD_V - 0.25) * 1e-6
    assert bench.crossing(chain, np.full_like(chain, 1e-6)) == pytest.approx(0.75, abs=1e-9)


def test_crossing_outside_the_held_range():
    chain = np.full(bench.HOLD_V.size, 1e-6)
    assert bench.crossing(chain, np.full_like(chain, 2e-6)) is None
    assert bench.crossing(chain, np.zeros_like(chain)) is None


def test_pick_keeps_window_codes_and_ends():
    presets = {code: 1.3 - 0.04 * code for code in range(1, 32)}
    inside = [code for code, volts in presets.items() if 0.35 <= volts <= 1.2]
    chosen = bench.pick_codes(presets, limit=8)
    assert len(chosen) <= 8 and chosen[0] == inside[0] and chosen[-1] == inside[-1]
    assert set(chosen) <= set(inside)
    assert bench.pick_codes(dict(reversed(list(presets.items()))), limit=8) == chosen


def test_pick_skips_codes_without_a_crossing():
    assert bench.pick_codes({1: 0.8, 2: None, 3: 0.2, 4: 0.5}) == [1, 4]


def test_word_is_shifted_hk_off_first():
    assert bench.word_bits(5) == [1, 1, 0, 0, 0, 1, 0, 1]
    assert bench.word_bits(16) == [1, 1, 0, 1, 0, 0, 0, 0]


def level_at(points, time):
    times, volts = zip(*[(float(a), float(b.replace("{vtest}", "1"))) for a, b in (pair.split() for pair in points)])
    return np.interp(time, times, volts)


def test_scan_sources_put_each_bit_on_its_rising_edge():
    bits = bench.word_bits(19)
    lines, load_at = bench.scan_sources(bits)
    pwl = {line.split()[0]: line[line.index("pwl(") + 4:-1] for line in lines if line.startswith("v")}
    pairs = {name: [f"{a} {b}" for a, b in zip(text.split()[::2], text.split()[1::2])] for name, text in pwl.items()}
    rises = [2 * bench.SCAN_PERIOD_S + k * bench.SCAN_PERIOD_S for k in range(len(bits) + 1)]
    sampled = [round(level_at(pairs["vsin"], rise + bench.SCAN_EDGE_S / 2)) for rise in rises[:-1]]
    assert sampled == bits
    assert level_at(pairs["vsload"], rises[-1]) == pytest.approx(1)
    assert all(level_at(pairs["vsload"], rise) == pytest.approx(0) for rise in rises[:-1])
    assert load_at == pytest.approx(rises[-1] + bench.SCAN_EDGE_S)


def test_summary_counts_the_window_and_takes_signed_worsts():
    points = [{"v_l_v": 1.3, "i_l_a": 125e-9, "drift_mv": 0.5, "step_mv": 1.0},
              {"v_l_v": 0.9, "i_l_a": 250e-9, "drift_mv": -1.5, "step_mv": 3.0},
              {"v_l_v": 0.4, "i_l_a": 2000e-9, "drift_mv": 1.0, "step_mv": -4.0},
              {"v_l_v": 0.3, "i_l_a": 2500e-9, "drift_mv": 0.1, "step_mv": 0.0}]
    for order in (points, points[::-1]):
        summary = bench.window_summary(order)
        assert summary["points"] == 2
        assert summary["span"] == pytest.approx(8.0)
        assert summary["sweep_drift_mv"] == pytest.approx(-1.5)
        assert summary["sweep_step_mv"] == pytest.approx(-4.0)


def test_summary_of_no_point_has_no_drift():
    assert bench.window_summary([]) == {"points": 0, "span": 0.0}
    with pytest.raises(bench.BenchError):
        bench.worst([])


def test_written_sweep_reads_back(tmp_path):
    points = [{"code": code, "i_l_a": code * 125e-9, "v_l_v": 1.0 - 0.05 * code} for code in (1, 2, 3)]
    path = tmp_path / "sweep.csv"
    bench.write_sweep(path, points)
    sweep = fitter.read_sweep(path)
    assert list(sweep.code) == [1, 2, 3]
    assert sweep.i_l[2] == pytest.approx(375e-9) and sweep.v_l[2] == pytest.approx(0.85)


def test_garbled_held_run_fails(tmp_path, monkeypatch):
    def fake_run(deck, folder, name, strict=True):
        (folder / f"{name}.txt").write_text("0 1 2\n1e-9 1 2\n")
        return 2, 0.1
    monkeypatch.setattr(bench.rf_run, "run_ngspice", fake_run)
    with pytest.raises(bench.BenchError):
        bench.held_chain("header.spice", "cells.spice", tmp_path)


def test_missing_sink_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench.rf_run, "run_ngspice", lambda deck, folder, name, strict=True: (0, 0.0))
    with pytest.raises(bench.BenchError):
        bench.sink_currents("header.spice", "cells.spice", tmp_path, [1, 2])


def test_field_runs_take_160_points_a_cycle_at_reltol_1e5():
    deck = bench.field_deck("header.spice", "cells.spice", -15, (1.0, 1.1), None, 0, [0.5] * 7, "line.txt", 500)
    words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    step, stop = float(words[1]), float(words[2])
    assert step == pytest.approx(1 / 915e6 / 160, rel=1e-3)
    assert stop == pytest.approx(500 / 915e6 + step, rel=1e-4)
    assert ".options method=gear reltol=1e-05" in deck.splitlines()
