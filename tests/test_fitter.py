"""Fitter of the test-mode sweep"""
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from model import fitter, rectifier

SWEEPS = ROOT / "tests" / "cases" / "sweeps"

# Diode of the synthesised sweeps (tests/cases/sweeps/make_sweeps.py)
I_S = 4.4e-9
N_PHI_T = 45e-3

# The synthesised sweeps carry the square-clock pump drop of 1 pF at 100 MHz, so their chains count it
PUMP = 1e-12
EIGHT = fitter.Chain(v_p=0.48, pump_capacitance=PUMP)
SIX = fitter.Chain(v_p=0.5, pump_capacitance=PUMP, stages=6, coupling=1.0)

# Sweep, its chain, offset the synthesis added, offset tolerance, points in the window, span
RECOVERED = [
    ("clean_n8.csv", EIGHT, 0.0, 1e-9, 21, 22 / 2),
    ("offset_20na.csv", EIGHT, 20e-9, 1e-9, 21, 22 / 2),
    ("noisy_n6.csv", SIX, 20e-9, 2e-9, 10, 31 / 3),
]

# "Design of very low voltage CMOS rectifier circuits", Table I (comparison between measurements
# and calculation on the half wave rectifier for I_L = 200 nA), row V_L calc. (8), with the
# paper's diode parameters from the caption of its Fig. 3
TABLE_I = [(0.4, 0.133), (0.6, 0.324), (1.2, 0.908)]
TABLE_I_LOAD = 200e-9

GARBLED = [
    ("nan.csv", EIGHT, "finite"),
    ("swapped_columns.csv", EIGHT, "columns swapped"),
    ("millivolts.csv", EIGHT, "millivolts"),
    ("one_point.csv", EIGHT, "1 point with V_L in 0.35 to 1.2 V"),
    ("rising.csv", EIGHT, "rises with load"),
    ("truncated.csv", EIGHT, "cut short"),
    ("empty.csv", EIGHT, "empty"),
    ("narrow.csv", fitter.Chain(), "5 points with V_L"),
    ("span_7.csv", fitter.Chain(v_p=0.5), "spans a factor 7.50"),
]


@pytest.mark.parametrize("name, chain, offset, offset_tolerance, points, span", RECOVERED)
def test_recovers_the_diode(name, chain, offset, offset_tolerance, points, span):
    fit = fitter.fit_file(SWEEPS / name, chain)
    print(f"{name}: I_S {fit.i_s:.4e} A, n phi_t {fit.n_phi_t * 1e3:.3f} mV, offset {fit.offset * 1e9:.2f} nA")
    assert fit.i_s == pytest.approx(I_S, rel=0.02)
    assert fit.n_phi_t == pytest.approx(N_PHI_T, rel=0.02)
    assert fit.offset == pytest.approx(offset, abs=offset_tolerance)
    assert fit.points == points
    assert fit.span == pytest.approx(span)
    assert fit.rms < 0.5e-3


def test_points_outside_the_window_are_ignored():
    sweep = fitter.read_sweep(SWEEPS / "offset_20na.csv")
    outside = (sweep.v_l < fitter.WINDOW_V[0]) | (sweep.v_l > fitter.WINDOW_V[1])
    assert np.count_nonzero(outside) == 10
    moved = np.where(sweep.v_l > fitter.WINDOW_V[1], 1.5, np.where(sweep.v_l < fitter.WINDOW_V[0], 0.05, sweep.v_l))
    base = fitter.fit_sweep(sweep, EIGHT)
    other = fitter.fit_sweep(fitter.Sweep(sweep.code, sweep.i_l, moved), EIGHT)
    assert (other.i_s, other.n_phi_t, other.offset) == pytest.approx((base.i_s, base.n_phi_t, base.offset), rel=1e-9)


def test_row_order_does_not_matter():
    sweep = fitter.read_sweep(SWEEPS / "offset_20na.csv")
    backwards = fitter.Sweep(sweep.code[::-1], sweep.i_l[::-1], sweep.v_l[::-1])
    forward, reverse = fitter.fit_sweep(sweep, EIGHT), fitter.fit_sweep(backwards, EIGHT)
    assert (reverse.i_s, reverse.n_phi_t, reverse.offset) == pytest.approx((forward.i_s, forward.n_phi_t, forward.offset), rel=1e-6)


def test_pump_drop_and_meter_current_known_answer():
    # 8 diodes, 4 coupled nodes, 1.1 uA through 1 pF at 100 MHz: 4 x 11 mV
    with_drop = EIGHT.output(1e-6, 1.0, I_S, N_PHI_T)
    without = fitter.Chain(v_p=0.48, pump_capacitance=None).output(1e-6, 1.0, I_S, N_PHI_T)
    assert with_drop - without == pytest.approx(-0.044, abs=1e-9)

    # 1.0 V across 10 Mohm adds 100 nA to the sink
    no_meter = fitter.Chain(v_p=0.48, pump_capacitance=PUMP, meter_ohms=math.inf)
    assert EIGHT.output(1e-6, 1.0, I_S, N_PHI_T, 20e-9) == pytest.approx(no_meter.output(1.12e-6, 1.0, I_S, N_PHI_T), abs=1e-12)


def test_design_chain_has_no_pump_drop():
    # The sine carrier's chain: 8 diodes at 0.921 x 0.4 V, carrying the sink, 100 nA of meter and the offset
    chain = fitter.Chain()
    expected = rectifier.chain_output(8, 0.921 * 0.4, 1.12e-6, I_S, N_PHI_T)
    assert chain.output(1e-6, 1.0, I_S, N_PHI_T, 20e-9) == pytest.approx(expected, abs=1e-12)
    assert np.all(chain.pump_drop(np.array([1e-7, 1e-6])) == 0)
    assert EIGHT.output(1e-6, 1.0, I_S, N_PHI_T) < fitter.Chain(v_p=0.48).output(1e-6, 1.0, I_S, N_PHI_T)


def test_a_flipped_pump_drop_misses_the_known_answer(monkeypatch):
    chain_output = rectifier.chain_output

    def flipped(stages, v_p, i_l, i_s, n_phi_t, pump_capacitance=None, frequency=None, bessel=True):
        plain = chain_output(stages, v_p, i_l, i_s, n_phi_t)
        return 2 * plain - chain_output(stages, v_p, i_l, i_s, n_phi_t, pump_capacitance, frequency)

    monkeypatch.setattr(rectifier, "chain_output", flipped)
    fit = fitter.fit_file(SWEEPS / "offset_20na.csv", EIGHT)
    assert abs(fit.i_s / I_S - 1) > 0.5 and abs(fit.n_phi_t / N_PHI_T - 1) > 0.2


def test_a_doubled_saturation_current_moves_v_l():
    # Twice I_S lifts each diode by n phi_t ln 2, far past the readings' 0.1 mV
    points = fitter.window(fitter.read_sweep(SWEEPS / "clean_n8.csv"))[0]
    shift = [EIGHT.output(i_l, v_l, 2 * I_S, N_PHI_T) - EIGHT.output(i_l, v_l, I_S, N_PHI_T) for i_l, v_l in zip(points.i_l, points.v_l)]
    assert min(shift) > 0.2


@pytest.mark.parametrize("v_p, v_l", TABLE_I)
def test_closed_form_gives_table_i(v_p, v_l):
    assert rectifier.diode_output(v_p, TABLE_I_LOAD, I_S, N_PHI_T) == pytest.approx(v_l, abs=10e-3)

    # The fitter's chain, cut to one diode without pump drop or meter, in its Bessel form
    single = fitter.Chain(v_p=v_p, pump_capacitance=None, stages=1, coupling=1.0, meter_ohms=math.inf)
    assert single.output(TABLE_I_LOAD, 0.0, I_S, N_PHI_T) == pytest.approx(v_l, abs=10e-3)


@pytest.mark.parametrize("name, chain, message", GARBLED)
def test_garbled_sweeps_fail(name, chain, message):
    with pytest.raises(fitter.SweepError, match=message):
        fitter.fit_file(SWEEPS / name, chain)


def test_missing_header_and_file_fail(tmp_path):
    with pytest.raises(fitter.SweepError, match="header"):
        fitter.parse_sweep("1,1.25e-07,1.3189\n")
    with pytest.raises(fitter.SweepError, match="no points"):
        fitter.parse_sweep("# comment\ncode,i_l_a,v_l_v\n")
    with pytest.raises(fitter.SweepError, match="cannot read"):
        fitter.read_sweep(tmp_path / "absent.csv")


def test_command_line(capsys):
    assert fitter.main([str(SWEEPS / "offset_20na.csv"), "--vp", "0.48", "--pump-capacitance", "1e-12"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["i_s_a", "n_phi_t_v", "offset_a", "points", "span", "rms_mv"]
    assert float(printed["i_s_a"]) == pytest.approx(I_S, rel=0.02)
    assert float(printed["n_phi_t_v"]) == pytest.approx(N_PHI_T, rel=0.02)
    assert float(printed["offset_a"]) == pytest.approx(20e-9, abs=1e-9)
    assert printed["points"] == "21" and float(printed["span"]) == pytest.approx(11.0)


def test_command_line_exit_status_on_a_garbled_sweep():
    done = subprocess.run([sys.executable, "-m", "model.fitter", str(SWEEPS / "rising.csv"), "--vp", "0.48"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "rises with load" in done.stderr and done.stdout == ""
