"""RF bench measurements"""
import math

import numpy as np
import pytest

import rf_run

PERIOD = 1 / 915e6


def ramp_with_ripple(slope, level=1.2, cycles=120, points=40):
    t = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    return t, level + slope * t + 0.05 * np.sin(2 * math.pi * t / PERIOD)


def test_cycle_averages_remove_ripple():
    t, v = ramp_with_ripple(0.0)
    averages = rf_run.cycle_averages(t, v, PERIOD, 10 * PERIOD, 100)
    assert averages.shape == (100,)
    assert np.allclose(averages, 1.2, atol=1e-6)


def test_imbalance_known_answer_and_sign():
    # 1 mV/us on 20 pF is 20 nA
    for slope, expected in ((1e3, 20.0), (-1e3, -20.0), (2e3, 40.0)):
        t, v = ramp_with_ripple(slope)
        averages = rf_run.cycle_averages(t, v, PERIOD, 10 * PERIOD, 100)
        assert rf_run.imbalance_na(averages, PERIOD, 20e-12) == pytest.approx(expected, rel=1e-3)


def test_drift_is_last_less_first():
    assert rf_run.drift_mv([1.000, 1.001, 1.003]) == pytest.approx(3.0)
    assert rf_run.drift_mv([1.003, 1.001, 1.000]) == pytest.approx(-3.0)


def test_window_outside_waveform_fails():
    t, v = ramp_with_ripple(0.0, cycles=50)
    with pytest.raises(rf_run.BenchError):
        rf_run.cycle_averages(t, v, PERIOD, 10 * PERIOD, 100)


def test_garbled_waveform_fails():
    with pytest.raises(rf_run.BenchError):
        rf_run.cycle_averages([0.0, 2e-9, 1e-9], [1, 1, 1], PERIOD, 0, 1)
    with pytest.raises(rf_run.BenchError):
        rf_run.imbalance_na([1.0, 1.0], PERIOD, 20e-12)


def test_reservoir_read_from_netlist():
    netlist = "\n".join([
        ".subckt multiplier RF VL VSS",
        "XCL1 VL VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1",
        "XCL2 VL VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1",
        "XCC1 n1 RF cap_cmim w=25.8e-6 l=25.8e-6 m=1",
        ".ends",
    ])
    assert rf_run.reservoir_farads(netlist, "") == pytest.approx(2 * 57.7 ** 2 * 1.5e-15)
    assert rf_run.reservoir_farads(netlist, "wcs") == pytest.approx(1.1 * 2 * 57.7 ** 2 * 1.5e-15)
    with pytest.raises(rf_run.BenchError):
        rf_run.reservoir_farads(".subckt multiplier RF VL VSS\n.ends", "")
    with pytest.raises(rf_run.BenchError):
        rf_run.reservoir_farads("* empty", "")


def test_shunt_devices_are_every_wide_nmos_on_vl():
    netlist = "\n".join([
        ".subckt limiter VL VSS VREF IB HKOFF",
        "XMA VL G VSS VSS sg13_lv_nmos w=1.5u l=0.5u ng=2 m=1",
        "XMS VL G2 VSS VSS sg13_hv_nmos w=20u l=0.5u ng=2 m=1",
        "XMSP VL G3 VSS VSS sg13_lv_nmos w=2e-6 l=0.5u ng=1 m=1",
        "XMC G G VSS VSS sg13_lv_nmos w=50u l=0.5u ng=2 m=1",
        "XMP VL G VSS VL sg13_lv_pmos w=50u l=0.5u ng=2 m=1",
        ".ends",
    ])
    assert rf_run.shunt_devices(netlist) == [("xms", "sg13_hv_nmos"), ("xmsp", "sg13_lv_nmos")]
    assert rf_run.shunt_devices(netlist.replace("w=1.5u", "w=3u"))[0] == ("xma", "sg13_lv_nmos")
    with pytest.raises(rf_run.BenchError):
        rf_run.shunt_devices(".subckt limiter VL VSS VREF IB HKOFF\nXMA VL G VSS VSS sg13_lv_nmos w=1u l=1u\n.ends")
    with pytest.raises(rf_run.BenchError):
        rf_run.shunt_devices("no subcircuit")


def test_spice_numbers_and_garbage():
    assert rf_run.spice_number("915meg") == pytest.approx(915e6)
    assert rf_run.spice_number("2u") == pytest.approx(2e-6)
    assert rf_run.spice_number("-15") == pytest.approx(-15)
    with pytest.raises(rf_run.BenchError):
        rf_run.spice_number("two")


def test_deck_overrides(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param pin_dbm=-15\n.param tag_load=2u\nr1 a 0 1k\n.end\n")
    title, body, params = rf_run.parse_deck(deck, {"pin_dbm": "-20"})
    assert title == "title" and params == {"pin_dbm": "-20", "tag_load": "2u"}
    assert ".param pin_dbm=-20" in body and ".end" not in body
    with pytest.raises(rf_run.BenchError):
        rf_run.parse_deck(deck, {"missing": "1"})


def test_core_path_follows_the_placed_cell():
    assert rf_run.core_path(["* top", "xdut rf vl 0 a b junrect"]) == "xdut.xcore"
    assert rf_run.core_path(["xdut rf vl 0 a b c junrect_core"]) == "xdut"
    with pytest.raises(rf_run.BenchError):
        rf_run.core_path(["x1 rf vl 0 junrect"])


RAW = """Title: state
Date: Thu Dec 24
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vl)\tvoltage
\t2\ti(vstate_vl)\tcurrent
Values:
 0\t4.9e-04
\t1.2
\t-2e-06
 1\t5.0e-04
\t1.25
\t-3e-06
"""


def test_last_point_takes_last_voltages():
    assert rf_run.last_point(RAW) == {"v(vl)": 1.25}


def test_last_point_garbled_or_short_fails():
    with pytest.raises(rf_run.BenchError):
        rf_run.last_point(RAW.replace("1.25", "1.2x5"))
    with pytest.raises(rf_run.BenchError):
        rf_run.last_point(RAW.rsplit("\n", 2)[0])
    with pytest.raises(rf_run.BenchError):
        rf_run.last_point(RAW.replace("No. Points: 2", ""))


def test_run_must_start_at_its_preset():
    rf_run.check_start(np.array([1.2205, 1.3]), 1.22, "run")
    for start in (1.2250, 1.2150, 0.0):
        with pytest.raises(rf_run.BenchError):
            rf_run.check_start(np.array([start, 1.22]), 1.22, "run")


def test_state_deck_powers_up_along_the_line():
    deck = rf_run.state_deck("title", "h.spice", "n.spice", ["xdut a b junrect"], (6.4, 1.14e6), 20e-9, "s.raw", "s.txt")
    assert "vstate_vl vstate 0 pwl(0 0 1.000e-07 6.400000)" in deck
    assert "rstate vstate vl 1.14e+06" in deck
    assert "istate_extra 0 vl dc 2e-08" in deck
    assert " uic" in deck and "write s.raw" in deck and "\nop\n" not in deck and ".ic" not in deck


def test_chain_line_deck_holds_v_l_and_presets_the_stages():
    deck = rf_run.chain_line_deck("h.spice", "n.spice", -15, 915e6, (1.0, 1.4), "d.txt")
    assert "vhold0 vl0 0 dc 1.000000" in deck and "vhold1 vl1 0 dc 1.400000" in deck
    # stage k at k/8 of V_L
    assert ".ic v(xmult1.n1)=0.175000" in deck and ".ic v(xmult0.n7)=0.875000" in deck
    # -15 dBm into 50 ohm: 112.5 mV open-circuit peak
    assert "sin(0 0.112468 9.15e+08)" in deck
    assert "xmatch0 in0 rf0 0 lmatch" in deck and "set num_threads=1" in deck


def test_line_through_two_points_in_both_orders():
    # 4.73 uA at 1.0 V and 4.38 uA at 1.4 V: 1.1429 Mohm behind 6.4057 V
    for points in ([(1.0, 4.73e-6), (1.4, 4.38e-6)], [(1.4, 4.38e-6), (1.0, 4.73e-6)]):
        volts, ohms = rf_run.line_through(*points)
        assert ohms == pytest.approx(0.4 / 0.35e-6, rel=1e-9)
        assert volts == pytest.approx(1.0 + 4.73e-6 * 0.4 / 0.35e-6, rel=1e-9)
    for points in ([(1.0, 4.0e-6), (1.4, 4.2e-6)], [(1.0, 4.0e-6), (1.0, 3.0e-6)]):
        with pytest.raises(rf_run.BenchError):
            rf_run.line_through(*points)


def test_shifted_line_keeps_its_slope():
    assert rf_run.shifted_line((6.4, 1e6), 1.1, 2e-6) == (pytest.approx(3.1), 1e6)


def test_nearest_balance_in_both_orders():
    low, high = (-3.0, 1.20, "a"), (7.0, 1.25, "b")
    assert rf_run.nearest_balance([low, high]) is low
    assert rf_run.nearest_balance([high, low]) is low
    assert rf_run.nearest_balance([(-9.0, 1.1), (8.0, 1.2)])[1] == 1.2
    with pytest.raises(rf_run.BenchError):
        rf_run.nearest_balance([])


def test_stall_needs_preset_imbalance_and_extra_still():
    assert not rf_run.stalled([(1.2, 10.0, 0.0)])
    assert rf_run.stalled([(1.2, 10.0, 0.0), (1.20005, 10.5, 0.5)])
    assert not rf_run.stalled([(1.2, 10.0, 0.0), (1.2002, 10.5, 0.0)])
    assert not rf_run.stalled([(1.2, 10.0, 0.0), (1.20005, 12.0, 0.0)])
    assert not rf_run.stalled([(1.2, 12.0, 0.0), (1.20005, 10.0, 0.0)])
    # a new extra current is a move, even where the imbalance hardly answers it
    assert not rf_run.stalled([(1.2, 11.1, 0.0), (1.2, 10.3, 11.1)])
    assert not rf_run.stalled([(1.2, 10.3, 11.1), (1.2, 11.1, 0.0)])


PERIOD_STEP = 1 / 915e6


def stepped(peak=0.1, rst_dip=None, cycles=800, step_at=500):
    t = np.linspace(0, cycles * PERIOD_STEP, cycles * 40 + 1)
    after = np.maximum(t - step_at * PERIOD_STEP, 0)
    v_l = 1.2 + 0.01 * np.sin(2 * math.pi * t / PERIOD_STEP) + peak * np.exp(-after / (50 * PERIOD_STEP)) * (1 - np.exp(-after / (5 * PERIOD_STEP)))
    rst_n = v_l.copy()
    if rst_dip is not None:
        rst_n[(t > (step_at + 10) * PERIOD_STEP) & (t < (step_at + 20) * PERIOD_STEP)] = rst_dip
    return t, v_l, rst_n


def test_step_figures_peak_and_reset():
    t, v_l, rst_n = stepped()
    figures = rf_run.step_figures(t, v_l, rst_n, PERIOD_STEP, 500 * PERIOD_STEP)
    # 0.1 V times the peak of exp(-x/50)(1-exp(-x/5)), 0.7513 at x = 5 ln 11, plus ripple
    assert figures["step_peak_v"] == pytest.approx(1.2 + 0.07513, abs=0.011)
    assert figures["step_peak_at_us"] == pytest.approx(5 * math.log(11) * PERIOD_STEP * 1e6, abs=2 * PERIOD_STEP * 1e6)
    assert figures["step_rst_high"] == 1 and figures["step_end_v"] == pytest.approx(1.2, abs=1e-3)
    dipped = rf_run.step_figures(*stepped(rst_dip=0.3)[:3], PERIOD_STEP, 500 * PERIOD_STEP)
    assert dipped["step_rst_high"] == 0 and dipped["step_rst_n_min_v"] == pytest.approx(0.3)
    with pytest.raises(rf_run.BenchError):
        rf_run.step_figures(t, v_l, rst_n, PERIOD_STEP, 700 * PERIOD_STEP)


def test_window_figures_see_reset_in_the_window():
    t, v_l, rst_n = stepped(peak=0.0, rst_dip=0.0, step_at=420)
    shunt = np.full_like(t, 2e-6)
    figures = rf_run.window_figures(t, v_l, rst_n, shunt, PERIOD_STEP, 400 * PERIOD_STEP, 20e-12)
    assert not figures["released"] and figures["shunt_ua"] == pytest.approx(2.0)
    assert rf_run.window_figures(t, v_l, v_l, shunt, PERIOD_STEP, 400 * PERIOD_STEP, 20e-12)["released"]


def test_last_point_takes_currents_on_request():
    assert rf_run.last_point(RAW, "current") == {"i(vstate_vl)": -3e-6}


def test_thevenin_line_known_answer_and_sign():
    # chain current (2.0 V - V_L) / 10 kohm, last point above or below the earlier one
    for points in ([(1.18, 82e-6), (1.20, 80e-6)], [(1.20, 80e-6), (1.18, 82e-6)]):
        volts, ohms = rf_run.thevenin_line(points)
        assert volts == pytest.approx(2.0, rel=1e-6)
        assert ohms == pytest.approx(10e3, rel=1e-6)


def test_thevenin_line_skips_a_close_point():
    volts, ohms = rf_run.thevenin_line([(1.10, 90e-6), (1.199, 80.1e-6), (1.20, 80e-6)])
    assert (volts, ohms) == (pytest.approx(2.0, rel=1e-6), pytest.approx(10e3, rel=1e-6))
    assert rf_run.thevenin_line([(1.199, 80.1e-6), (1.20, 80e-6)]) is None


def test_thevenin_line_needs_a_falling_chain():
    assert rf_run.thevenin_line([(1.18, 78e-6), (1.20, 80e-6)]) is None
    with pytest.raises(rf_run.BenchError):
        rf_run.thevenin_line([])


def test_chain_output_is_the_diode_on_vl():
    netlist = """.subckt multiplier RF VL VSS
XM1 n1 n1 VSS n1 sg13_lv_pmos w=24u l=0.13u ng=4 m=1
XM8 VL VL n7 VL sg13_lv_pmos w=24u l=0.13u ng=4 m=1
XCL1 VL VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
.ends
"""
    assert rf_run.chain_output_devices(netlist) == ["xm8"]
    with pytest.raises(rf_run.BenchError):
        rf_run.chain_output_devices(netlist.replace("XM8 VL VL", "XM8 n8 n8"))
    with pytest.raises(rf_run.BenchError):
        rf_run.chain_output_devices("no subcircuit")


def test_chain_output_fingers_of_an_extracted_diode():
    netlist = """.subckt multiplier RF VL VSS
X0 n1 n1 VSS n1 sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.13u
X4 n7 VL VL VL sg13_lv_pmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u
X26 VL VL n7 VL sg13_lv_pmos ad=2.04p pd=12.68u as=1.14p ps=6.38u w=6u l=0.13u
X9 VL VSS cap_cmim l=57.7u w=57.7u
.ends
"""
    assert rf_run.chain_output_devices(netlist) == ["x4", "x26"]
    # the reservoir is read with l before w and a unit suffix
    assert rf_run.reservoir_farads(netlist, "") == pytest.approx(57.7 ** 2 * 1.5e-15)


def test_next_extra_first_adds_then_secant():
    assert rf_run.next_extra([(0.0, 10e-9)]) == pytest.approx(10e-9)
    # imbalance falls 0.3 nA for 10 nA of extra: the root lies at 10 nA + 10.6/0.03 nA
    trials = [(0.0, 10.9e-9), (10e-9, 10.6e-9)]
    assert rf_run.next_extra(trials) == pytest.approx(10e-9 + 10.6e-9 / 0.03, rel=1e-6)
    assert rf_run.next_extra(trials[::-1]) == pytest.approx(10e-9 + 10.6e-9 / 0.03, rel=1e-6)
    assert rf_run.next_extra([(0.0, 1e-9), (1e-9, 0.9999e-9)]) == pytest.approx(2e-6)
    assert rf_run.next_extra([(0.0, 1e-9), (1e-9, 1.0001e-9)]) == pytest.approx(-2e-6)
    with pytest.raises(rf_run.BenchError):
        rf_run.next_extra([])


def test_smaller_step_after_timestep_too_small(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, name, strict=True):
        tried.append(deck)
        if deck == "50":
            raise rf_run.StepTooSmall("stopped")
        return 10, 1.0

    monkeypatch.setattr(rf_run, "run_ngspice", fake_run)
    assert rf_run.run_smaller(lambda step: f"{step * 1e9:.0f}", (50e-9, 20e-9), tmp_path, "run") == (10, 1.0)
    assert tried == ["50", "20"]
    with pytest.raises(rf_run.BenchError):
        rf_run.run_smaller(lambda step: "50", (50e-9, 20e-9), tmp_path, "run")


def test_scan_chain_body_puts_in_the_word(tmp_path, monkeypatch):
    monkeypatch.setattr(rf_run.subprocess, "run", lambda *args, **kwargs: (tmp_path / "scan_chain_x.vvp").write_text("") or
                        rf_run.subprocess.CompletedProcess(args, 0, "", ""))
    body = ['.model scan_chain_vvp d_cosim simulation="ivlng" sim_args=["$SCAN_VVP" "+word=$SCAN_WORD"]', "r1 a b 1"]
    lines = rf_run.scan_chain_body(body, {"code": "19"}, tmp_path, "_x")
    assert '"+word=00010011"' in lines[0] and str(tmp_path / "scan_chain_x.vvp") in lines[0]
    assert rf_run.scan_chain_body(body, {"code": "6"}, tmp_path, "_x")[0].count("00000110") == 1
    assert rf_run.scan_chain_body(["r1 a b 1"], {"code": "19"}, tmp_path, "_x") == ["r1 a b 1"]


def test_scan_chain_body_refuses_a_code_out_of_range(tmp_path):
    (tmp_path / "scan_chain_x.vvp").write_text("")
    with pytest.raises(rf_run.BenchError):
        rf_run.scan_chain_body(["$SCAN_VVP $SCAN_WORD"], {"code": "32"}, tmp_path, "_x")


def test_scan_word_orders_the_bits():
    assert rf_run.scan_word(19) == [0, 0, 0, 1, 0, 0, 1, 1]
    assert rf_run.scan_word(6, hk_off=1, mux_en=1) == [1, 1, 0, 0, 0, 1, 1, 0]
    with pytest.raises(rf_run.BenchError):
        rf_run.scan_word(-1)


def test_state_nodes_leave_out_the_chain_and_internal_nodes():
    state = {"v(xdut.xhk.a)": 1.0, "v(xdut.xmult.n1)": 0.2, "v(xdut.xhk.x1#dint)": 0.5, "v(vl)": 1.2}
    assert rf_run.state_nodes(state, "v(xdut.", "v(xdut.xmult.") == {"v(xdut.xhk.a)": 1.0}
