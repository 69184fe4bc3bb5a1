#!/usr/bin/env python3
"""Sink and mux schematics"""

from sheet import Sheet, run, symbol

# sink: self-cascoded unit mirror, one switch per unit
SINK_PORTS = "VL VSS IREF B0 B1 B2 B3 B4".split()
UNIT = dict(wb=4, lb=40, wt=16, lt=2, wsw=1, lsw=0.45)


def sink(directory):
    sheet = Sheet()
    sheet.ports(SINK_PORTS)
    u = UNIT
    sheet.mos("nmos", "MRT", 0, 0, "IREF", "IREF", "RS", "VSS", u["wt"], u["lt"])
    sheet.mos("nmos", "MRB", 0, 120, "RS", "IREF", "VSS", "VSS", u["wb"], u["lb"])
    sheet.text(60, -20, "reference unit: 4u/40u under 16u/2u self-cascode, 125 nA from IREF")
    sheet.text(60, 100, "4u/40u in weak inversion: Vgs near 0.27 V keeps gate tunnelling near 1% of IREF, 160 um2 for matching")
    unit = 0
    for bit in range(5):
        for copy in range(2 ** bit):
            unit += 1
            x, y = 400 + 200 * (unit % 8), 400 * (unit // 8)
            top, mid = f"D{unit}", f"S{unit}"
            sheet.mos("nmos", f"MSW{unit}", x, y, "VL", f"B{bit}", top, "VSS", u["wsw"], u["lsw"], flavour="hv")
            sheet.mos("nmos", f"MT{unit}", x, y + 120, top, "IREF", mid, "VSS", u["wt"], u["lt"])
            sheet.mos("nmos", f"MB{unit}", x, y + 240, mid, "IREF", "VSS", "VSS", u["wb"], u["lb"])
    sheet.text(400, -80, "unit k: thick-oxide switch 1u/0.45u from bit B(j), 16u/2u cascode, 4u/40u mirror, 2^j units per bit")
    sheet.text(400, -60, "16u/2u top holds the mirror drain still, so the unit stays within 1% from 0.3 to 1.2 V")
    sheet.write(f"{directory}/sink.sch", "test_cells.py")
    symbol(f"{directory}/sink.sym", SINK_PORTS)


# mux: VDDT-level enables with break-before-make, VL-level pMOS gates and pull-down
MUX_PORTS = "VL VDDT VSS VREFBUF ATEST MUX_SEL MUX_EN".split()


def inverter(sheet, tag, x, y, supply, inp, out, wp, lp, wn, ln, nflavour="lv"):
    sheet.mos("pmos", f"MP{tag}", x, y, out, inp, supply, supply, wp, lp)
    sheet.mos("nmos", f"MN{tag}", x, y + 120, out, inp, "VSS", "VSS", wn, ln, flavour=nflavour)


def nor3(sheet, tag, x, y, inputs, out):
    chain = ["VDDT", f"{tag}_1", f"{tag}_2", out]
    for i, net in enumerate(inputs):
        sheet.mos("pmos", f"MP{tag}{i + 1}", x, y + 120 * i, chain[i + 1], net, chain[i], "VDDT", 1, 0.13)
        sheet.mos("nmos", f"MN{tag}{i + 1}", x + 200, y + 120 * i, out, net, "VSS", "VSS", 0.3, 0.13)


def mux(directory):
    sheet = Sheet()
    sheet.ports(MUX_PORTS)
    inverter(sheet, "ENB", 0, 0, "VDDT", "MUX_EN", "ENB", 0.5, 0.13, 0.3, 0.13)
    inverter(sheet, "SELB", 200, 0, "VDDT", "MUX_SEL", "SELB", 0.5, 0.13, 0.3, 0.13)
    nor3(sheet, "NV", 0, 400, ["ENB", "MUX_SEL", "EN_REF"], "EN_VL")
    nor3(sheet, "NR", 500, 400, ["ENB", "SELB", "EN_VL"], "EN_REF")
    sheet.text(0, 800, "cross-coupled NOR3: a channel enable rises only after the other has fallen")
    inverter(sheet, "GV", 1000, 0, "VL", "EN_VL", "PG_VL", 0.5, 0.5, 0.5, 0.45, "hv")
    inverter(sheet, "GR", 1200, 0, "VL", "EN_REF", "PG_REF", 0.5, 0.5, 0.5, 0.45, "hv")
    inverter(sheet, "PD", 1400, 0, "VL", "MUX_EN", "PD", 0.5, 0.5, 0.5, 0.45, "hv")
    sheet.text(1000, -60, "thick-oxide nMOS: VDDT-level inputs turn them on, and they leak nothing from VL in the field")
    sheet.text(1000, -80, "VL-powered inverters: pMOS gate levels are V_L and 0, PD is high whenever MUX_EN is 0")
    sheet.mos("nmos", "MNV", 1000, 400, "VL", "EN_VL", "ATEST", "VSS", 4, 0.45, flavour="hv")
    sheet.mos("pmos", "MPV", 1200, 400, "ATEST", "PG_VL", "VL", "VL", 4, 0.3)
    sheet.mos("nmos", "MNR", 1400, 400, "VREFBUF", "EN_REF", "ATEST", "VSS", 1, 0.3)
    sheet.mos("pmos", "MPR", 1600, 400, "ATEST", "PG_REF", "VREFBUF", "VL", 1, 0.3)
    sheet.text(1000, 480, "thick-oxide MNV: 1 pA off from VL at ff_hot where a thin one leaks 12 nA")
    sheet.mos("nmos", "MNAT", 1800, 400, "ATEST", "PD", "VSS", "VSS", 0.3, 4, flavour="hv")
    sheet.mos("nmos", "MNATT", 2000, 400, "ATEST", "ENB", "VSS", "VSS", 0.15, 10)
    sheet.text(1800, 480, "thick-oxide MNAT holds ATEST in the field, where a thin gate at V_L tunnels about 1 nA/um2")
    sheet.text(1800, 500, "MNATT from ENB pulls down in test at any V_L. Both are weak, so a short break keeps ATEST precharged")
    sheet.write(f"{directory}/mux.sch", "test_cells.py")
    symbol(f"{directory}/mux.sym", MUX_PORTS)



if __name__ == "__main__":
    run(sink, mux)
