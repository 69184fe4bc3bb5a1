"""Limiter loop margin tests"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_margin  # noqa: E402

CASES = Path(__file__).parent / "cases" / "loop"


def two_pole(gain, pole1, pole2):
    frequency = np.logspace(0, 9, 361)
    s = 2j * np.pi * frequency
    return frequency, gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def analytic_margin(gain, pole1, pole2):
    # solve |T| = 1 on a fine grid, then 180 less both pole lags
    frequency = np.logspace(0, 9, 200001)
    magnitude = gain / np.sqrt((1 + (frequency / pole1) ** 2) * (1 + (frequency / pole2) ** 2))
    crossing = frequency[np.argmax(magnitude < 1)]
    return 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2)), crossing


def write(path, frequency, loop):
    np.savetxt(path, np.column_stack([frequency, loop.real, frequency, loop.imag]))


@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 1e3, 1e6), (100, 10e3, 200e3), (30, 1e3, 1e5)])
def test_two_pole_margin(gain, pole1, pole2):
    frequency, loop = two_pole(gain, pole1, pole2)
    margin, crossing = loop_margin.phase_margin(frequency, loop)
    expected, expected_crossing = analytic_margin(gain, pole1, pole2)
    print(f"two-pole {gain} {pole1:g} {pole2:g}: {margin:.2f} deg, expected {expected:.2f}")
    assert margin == pytest.approx(expected, abs=0.5)
    assert crossing == pytest.approx(expected_crossing, rel=0.03)


def test_sign_of_feedback_matters():
    frequency, loop = two_pole(100, 1e3, 1e6)
    with pytest.raises(loop_margin.MarginError, match="not negative"):
        loop_margin.phase_margin(frequency, -loop)


def test_no_crossing_fails():
    frequency, loop = two_pole(0.5, 1e3, 1e6)
    with pytest.raises(loop_margin.MarginError, match="never falls"):
        loop_margin.phase_margin(frequency, loop)


def test_gain_rising_at_the_top_fails():
    frequency, loop = two_pole(100, 1e3, 1e6)
    broken = loop + 1e-8 * frequency**2
    with pytest.raises(loop_margin.MarginError, match="AC solution"):
        loop_margin.phase_margin(frequency, broken)


def test_worst_is_every_run_in_both_orders(tmp_path, capsys):
    (tmp_path / "run.log").write_text("ngspice ran\n")
    for order in ([(1000, 1e3, 1e6), (100, 10e3, 200e3)], [(100, 10e3, 200e3), (1000, 1e3, 1e6)]):
        for index, case in enumerate(order):
            write(tmp_path / f"loop_{index}", *two_pole(*case))
        loop_margin.main(tmp_path)
        printed = [float(line.split("=")[1]) for line in capsys.readouterr().out.splitlines()
                   if line.startswith("phase_margin_deg")]
        assert sorted(printed) == pytest.approx(sorted(analytic_margin(*case)[0] for case in order), abs=0.5)


def test_pseudo_transient_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "fallback.log").read_text())
    write(tmp_path / "loop_0", *two_pole(100, 1e3, 1e6))
    with pytest.raises(loop_margin.MarginError, match="pseudo-transient"):
        loop_margin.main(tmp_path)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(loop_margin.MarginError, match="run.log"):
        loop_margin.main(tmp_path)
    (tmp_path / "run.log").write_text("ngspice ran\n")
    with pytest.raises(loop_margin.MarginError, match="no loop_N"):
        loop_margin.main(tmp_path)
    (tmp_path / "loop_0").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(loop_margin.MarginError):
        loop_margin.main(tmp_path)
