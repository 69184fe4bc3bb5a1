"""Clamp level tests"""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import clamp_margin  # noqa: E402

CASES = Path(__file__).parent / "cases" / "clamp"


def figures(folder, capsys):
    clamp_margin.main(folder)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines() if " = " in line}


def test_known_levels(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "steps.log").read_text())
    found = figures(tmp_path, capsys)
    # 0.1 uA lies between 50 nA and 200 nA, half way in log current
    assert found["vl_light_v"] == pytest.approx(1.125, abs=1e-4)
    expected_full = 1.25 + math.log(60e-6 / 29.5e-6) / math.log(99e-6 / 29.5e-6) * 0.03
    assert found["vl_full_v"] == pytest.approx(expected_full, abs=1e-4)
    assert found["vl_max_step_v"] == pytest.approx(1.28)


def test_step_order_does_not_matter():
    points = clamp_margin.read_steps((CASES / "steps.log").read_text())
    assert clamp_margin.level_at(points, 0.1e-6) == pytest.approx(clamp_margin.level_at(points[::-1], 0.1e-6))
    assert max(v for v, _ in points[::-1]) == pytest.approx(1.28)


def test_current_outside_the_steps_fails():
    points = clamp_margin.read_steps((CASES / "steps.log").read_text())
    with pytest.raises(clamp_margin.ClampError, match="bracket"):
        clamp_margin.level_at(points, 1e-3)


def test_missed_and_garbled_steps_fail(tmp_path):
    with pytest.raises(clamp_margin.ClampError, match="no run.log"):
        clamp_margin.main(tmp_path)
    (tmp_path / "run.log").write_text((CASES / "missed.log").read_text())
    with pytest.raises(clamp_margin.ClampError, match="found no value"):
        clamp_margin.main(tmp_path)
    (tmp_path / "run.log").write_text("\n".join((CASES / "steps.log").read_text().splitlines()[:-1]))
    with pytest.raises(clamp_margin.ClampError, match="expected steps"):
        clamp_margin.main(tmp_path)
    (tmp_path / "run.log").write_text((CASES / "steps.log").read_text().replace("1.2300", "1.2x00"))
    with pytest.raises(clamp_margin.ClampError):
        clamp_margin.main(tmp_path)
