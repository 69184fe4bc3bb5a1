#!/usr/bin/env python3
"""Limiter schematic"""

from sheet import Sheet, run, symbol

PORTS = ["VL", "VSS", "VREF", "IB", "HKOFF", "RST_N"]

# name, kind, drain, gate, source, bulk, w, l, ng, note
DEVICES = [
    ("MB0", "nmos", "IB", "IB", "VSS", "VSS", 2, 4, 1, "IB diode: 20 nA from the reference"),
    ("MK1", "nmos", "IB", "HKOFF", "VSS", "VSS", 0.5, 0.5, 1, "HKOFF stops the bias"),
    ("MB1", "nmos", "PB", "IB", "VSS", "VSS", 0.5, 4, 1, "1/4 of IB"),
    ("MPB", "pmos", "PB", "PB", "VL", "VL", 1, 4, 1, ""),
    ("MPT", "pmos", "TAIL", "PB", "VL", "VL", 2, 4, 1, "tail 10 nA"),
    ("M1", "pmos", "NA", "DIV", "TAIL", "TAIL", 2.5, 2, 1, "pMOS pair: VREF at 0.4 V is too low for nMOS; M1 2.5x M2 puts DIV 30 mV above VREF, clamp 1.30 V"),
    ("M2", "pmos", "NB", "VREF", "TAIL", "TAIL", 1, 2, 1, ""),
    ("M3", "nmos", "NA", "NA", "VSS", "VSS", 1, 4, 1, ""),
    ("M4", "nmos", "G", "NA", "VSS", "VSS", 1, 4, 1, "output mirrors: G swings to within 0.15 V of either rail"),
    ("M5", "nmos", "NB", "NB", "VSS", "VSS", 1, 4, 1, ""),
    ("M6", "nmos", "PD", "NB", "VSS", "VSS", 1, 4, 1, ""),
    ("M7", "pmos", "PD", "PD", "VL", "VL", 1, 4, 1, ""),
    ("MAE", "pmos", "PD", "RST_N", "VL", "VL", 0.3, 0.5, 1, "off while RST_N is low: VREF lags VL/3 on a ramp and the amplifier would clamp at 3 VREF"),
    ("M8", "pmos", "G", "PD", "VL", "VL", 1, 4, 1, ""),
    ("MD1", "pmos", "N1", "N1", "VL", "VL", 0.5, 4, 1, "divider: six equal pMOS, own wells, DIV = VL/3"),
    ("MD2", "pmos", "N2", "N2", "N1", "N1", 0.5, 4, 1, ""),
    ("MD3", "pmos", "N3", "N3", "N2", "N2", 0.5, 4, 1, ""),
    ("MD4", "pmos", "DIV", "DIV", "N3", "N3", 0.5, 4, 1, ""),
    ("MD5", "pmos", "N5", "N5", "DIV", "DIV", 0.5, 4, 1, ""),
    ("MD6", "pmos", "VSS", "VSS", "N5", "N5", 0.5, 4, 1, ""),
    ("MS", "nmos", "VL", "G", "VSS", "VSS", 3, 0.5, 2, "shunt: 300 uA at ss_cold with G 0.3 V below VL, narrow for leakage at ff_hot"),
    ("MKG", "nmos", "G", "HKOFF", "VSS", "VSS", 0.15, 1, 1, "HKOFF pulls G down: CF leaves it high after a ramp"),
]

# Power-up clamp, active from the first edge of VL until HOLD falls. A detector keeps the
# shunt gate low below its trip (0.85 to 1.20 V over the corners), so the tag can start on a
# weak carrier, and above the trip it switches in the diode pair mirrored 1:10 into MS.
# HOLD rises with VL through CH and is drained by IB/2 only once RST_N is high, because the
# amplifier only works from then on, and an amplifier released while VREF still rises
# regulates to 3 VREF and pulls VL down.
DETECTOR = [
    ("MTP", "pmos", "SENSE", "SENSE", "TOP", "TOP", 0.15, 2, 1, "long stack: the held clamp draws 91 nA at 0.6 V (tt)"),
    ("MTN", "nmos", "SENSE", "SENSE", "VSS", "VSS", 0.3, 4, 1, ""),
    ("MTM", "pmos", "TRIP", "SENSE", "TOP", "TOP", 0.45, 2, 1, "stack current times 3 into TRIP"),
    ("MTL", "nmos", "TRIP", "TOP", "VSS", "VSS", 0.15, 16, 1, "loads on TOP and TOP/3: their mix sets the trip and narrows its spread over the corners"),
    ("MTD", "nmos", "TRIP", "THIRD", "VSS", "VSS", 0.15, 2, 1, ""),
    ("MQ1", "pmos", "Q1", "Q1", "TOP", "TOP", 0.15, 4, 1, "own divider for MTD, TOP/3: a gate on DIV costs the loop 3 deg"),
    ("MQ2", "pmos", "THIRD", "THIRD", "Q1", "Q1", 0.15, 4, 1, ""),
    ("MQ3", "pmos", "VSS", "VSS", "THIRD", "THIRD", 0.15, 4, 1, ""),
    ("MTH", "pmos", "TRIP", "ARM", "TOP", "TOP", 0.15, 2, 1, "hysteresis: snaps TRIP high once ARM falls"),
    ("MIP", "pmos", "ARM", "TRIP", "TOP", "TOP", 0.15, 4, 1, "long inverter: little crowbar current near the trip"),
    ("MIN", "nmos", "ARM", "TRIP", "VSS", "VSS", 0.15, 4, 1, ""),
]

CLAMP = [
    ("MCS", "pmos", "TOP", "RELEASE", "VL", "VL", 0.5, 0.5, 1, "switch: off once HOLD has fallen"),
    ("MCT", "nmos", "TOP", "RELEASE", "VSS", "VSS", 0.15, 0.5, 1, "grounds TOP once released: a floating detector stalls the operating point"),
    ("MCE", "pmos", "FEED", "ARM", "TOP", "TOP", 2, 0.5, 1, "enable: wide, little drop at 50 uA in MS"),
    ("MCP", "pmos", "DIODE", "DIODE", "FEED", "FEED", 1, 0.5, 1, "pMOS diode, own well"),
    ("MCN", "nmos", "DIODE", "DIODE", "VSS", "VSS", 0.3, 0.5, 1, "nMOS diode: MS/MCN = 10"),
    ("MDL", "nmos", "DIODE", "ARM", "VSS", "VSS", 0.3, 0.5, 1, "holds G low below the trip against CF"),
    ("MCG", "nmos", "G", "CLAMP", "DIODE", "VSS", 0.15, 2, 1, "pass switch: when open, G keeps its level and sees no diode"),
    ("MHD", "nmos", "HOLD", "IB", "SINK", "VSS", 1, 4, 1, "IB/2 drains CH"),
    ("MHV", "nmos", "SINK", "RST_N", "VSS", "VSS", 0.15, 2, 1, "the drain waits for RST_N, which waits for VREF"),
    ("MHK", "nmos", "HOLD", "HKOFF", "VSS", "VSS", 0.3, 0.5, 1, "HKOFF drops HOLD at once"),
    ("MRP", "pmos", "RELEASE", "HOLD", "VL", "VL", 0.15, 2, 1, "inverter, weak pMOS: trips near 0.35 V"),
    ("MRN", "nmos", "RELEASE", "HOLD", "VSS", "VSS", 0.5, 0.5, 1, ""),
    ("MBP", "pmos", "CLAMP", "RELEASE", "VL", "VL", 0.3, 0.5, 1, "inverter: both switches open together"),
    ("MBN", "nmos", "CLAMP", "RELEASE", "VSS", "VSS", 0.3, 0.5, 1, ""),
]


def limiter(directory):
    sheet = Sheet()
    sheet.ports(PORTS)
    devices = DEVICES + DETECTOR + CLAMP
    for index, (name, kind, drain, gate, source, bulk, width, length, fingers, note) in enumerate(devices):
        x, y = 200 + (index % 6) * 300, 200 + (index // 6) * 250
        sheet.mos(kind, name, x, y, drain, gate, source, bulk, width, length, fingers)
        if note:
            sheet.text(x - 40, y + 50, note)

    # place the capacitors below the last row
    y = 200 + (len(devices) // 6 + 1) * 250
    sheet.cap("CF", 200, y, "VL", "G", 8.2, 8.2)
    sheet.text(240, y, "CF: proportional path")
    sheet.cap("CH", 800, y, "VL", "HOLD", 8.2, 8.2)
    sheet.text(840, y, "CH: 0.1 pF, holds the clamp on through power-up")
    sheet.write(f"{directory}/limiter.sch", "limiter.py")
    symbol(f"{directory}/limiter.sym", PORTS)


if __name__ == "__main__":
    run(limiter)
