"""Limiter loop bench tests"""
import math

import numpy as np
import pytest

import limiter_loop
import rf_run
from rf_run import BenchError

TEMPLATE = """loop test
.param rnorton=$CHAIN_OHMS_LIGHT
Rnorton vx 0 {rnorton}
.control
alter @rnorton[resistance] = $CHAIN_OHMS_LIGHT
alter @rnorton[resistance] = $CHAIN_OHMS_FULL
.endc
.end
"""

# Operating points as the deck echoes them, shunt current in amperes
LOG = """No. of Data Rows : 1
target 0.1u A: shunts 1.00129E-07 A at V_L 1.21485 V, gate 0.456811 V, VREF 0.395806 V
clamp_v = 1.21485
shunt_a = 1.00129E-07
No. of Data Rows : 361
target 30u A: shunts 3.00002E-05 A at V_L 1.2393 V, gate 0.7 V, VREF 0.3958 V
clamp_v = 1.2393
shunt_a = 3.00002E-05
"""


def two_pole(gain, pole1, pole2):
    frequency = np.logspace(0, 9, 361)
    s = 2j * np.pi * frequency
    return frequency, gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_deck_takes_both_values():
    deck = limiter_loop.loop_deck(TEMPLATE, "/h/header.spice", "/n/cells.spice",
                                  {"CHAIN_OHMS_LIGHT": 784265.3, "CHAIN_OHMS_FULL": 450123.9})
    lines = deck.splitlines()
    assert lines[:3] == ["loop test", ".include /h/header.spice", ".include /n/cells.spice"]
    assert ".param rnorton=784265" in lines
    assert lines.count("alter @rnorton[resistance] = 784265") == 1
    assert lines.count("alter @rnorton[resistance] = 450124") == 1
    assert "$" not in deck


def test_bench_deck_takes_light_and_full_lines():
    deck = limiter_loop.loop_deck(limiter_loop.DECK.read_text(), "header.spice", "cells.spice",
                                  {"CHAIN_OHMS_LIGHT": 784e3, "CHAIN_OHMS_FULL": 450e3})
    words = [line.split() for line in deck.splitlines()]
    alters = [line[-1] for line in words if line[:2] == ["alter", "@rnorton[resistance]"]]
    assert alters == ["784000", "450000"]
    assert [".param", "rnorton=784000"] in [line[:2] for line in words]
    assert "CHAIN_OHMS" not in deck
    assert "set num_threads=1" in deck


@pytest.mark.parametrize("missing", ["CHAIN_OHMS_LIGHT", "CHAIN_OHMS_FULL"])
def test_missing_placeholder_fails(missing):
    template = TEMPLATE.replace(f"${missing}", "64k")
    with pytest.raises(BenchError, match=missing):
        limiter_loop.loop_deck(template, "h", "n", {"CHAIN_OHMS_LIGHT": 7.8e5, "CHAIN_OHMS_FULL": 4.5e5})


def test_placeholder_without_value_fails():
    with pytest.raises(BenchError, match="CHAIN_OHMS_FULL"):
        limiter_loop.loop_deck(TEMPLATE, "h", "n", {"CHAIN_OHMS_LIGHT": 7.8e5})


@pytest.mark.parametrize("value", [-4.5e5, 0.0, math.nan, math.inf, "4.5e5x", None])
def test_garbled_or_negative_value_fails(value):
    with pytest.raises(BenchError, match="CHAIN_OHMS_FULL"):
        limiter_loop.loop_deck(TEMPLATE, "h", "n", {"CHAIN_OHMS_LIGHT": 7.8e5, "CHAIN_OHMS_FULL": value})


def test_carrier_from_the_field_deck(tmp_path):
    assert limiter_loop.carrier_hz() == pytest.approx(915e6, rel=1e-9)
    deck = tmp_path / "field.sp"
    deck.write_text("title\n.param pin_dbm=-15\n.end\n")
    with pytest.raises(BenchError, match="fc"):
        limiter_loop.carrier_hz(deck)
    deck.write_text("title\n.param fc=fast\n.end\n")
    with pytest.raises(BenchError, match="not a number"):
        limiter_loop.carrier_hz(deck)


def test_operating_points_in_amperes():
    points = limiter_loop.operating_points(LOG)
    assert points == [pytest.approx((1.21485, 1.00129e-7)), pytest.approx((1.2393, 3.00002e-5))]


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("clamp_v = 1.2393", "clamp_v = 1.2.393"),
    LOG.replace("shunt_a = 3.00002E-05\n", ""),
    LOG.replace("clamp_v = 1.21485", "clamp_v = -1.21485"),
    LOG.replace("shunt_a = 1.00129E-07", "shunt_a = nan"),
])
def test_garbled_operating_points_fail(log):
    with pytest.raises(BenchError):
        limiter_loop.operating_points(log)


def fake_bench(tmp_path, monkeypatch, loops, log=LOG):
    """Environment of a run, with the chain's lines and ngspice stood in for."""
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    lines = {-15: 784265.0, 0: 450000.0}
    monkeypatch.setattr(rf_run, "chain_line", lambda header, netlist, p_dbm, frequency, folder, name:
                        ([(1.0, 5e-6), (1.4, 4.5e-6)], (4.7, lines[p_dbm])))

    def run_ngspice(deck, folder, name, strict=True):
        (folder / f"{name}.sp").write_text(deck)
        (folder / f"{name}.log").write_text(log)
        for index, case in enumerate(loops):
            frequency, loop = two_pole(*case)
            np.savetxt(folder / f"loop_{index}", np.column_stack([frequency, loop.real, frequency, loop.imag]))
        return 1, 0.1
    monkeypatch.setattr(rf_run, "run_ngspice", run_ngspice)


def test_bench_prints_margins_and_lines(tmp_path, monkeypatch, capsys):
    (tmp_path / "loop_7").write_text("left by an earlier run\n")
    fake_bench(tmp_path, monkeypatch, [(1000, 1e3, 1e6), (100, 10e3, 200e3)])
    limiter_loop.main()
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line and ":" not in line:
            name, value = line.split(" = ")
            printed.setdefault(name, []).append(float(value))
    assert printed["chain_m15dbm_kohm"] == [pytest.approx(784.265)]
    assert printed["chain_0dbm_kohm"] == [pytest.approx(450.0)]
    assert printed["shunt_ua"] == [pytest.approx(0.100129), pytest.approx(30.0002)]
    assert printed["clamp_v"] == [pytest.approx(1.21485), pytest.approx(1.2393)]
    assert len(printed["phase_margin_deg"]) == 2 and len(printed["ugf_hz"]) == 2
    assert not (tmp_path / "loop_7").exists()
    deck = (tmp_path / "run.sp").read_text()
    assert "= 784265" in deck and "= 450000" in deck


def test_bench_fails_on_a_missing_loop(tmp_path, monkeypatch):
    fake_bench(tmp_path, monkeypatch, [(1000, 1e3, 1e6)])
    with pytest.raises(BenchError, match="1 loop files for 2 operating points"):
        limiter_loop.main()


def test_bench_fails_on_a_fallback(tmp_path, monkeypatch):
    fake_bench(tmp_path, monkeypatch, [(1000, 1e3, 1e6)] * 2, LOG + "Transient op started\n")
    with pytest.raises(limiter_loop.MarginError, match="pseudo-transient"):
        limiter_loop.main()
