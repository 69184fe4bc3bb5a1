#!/usr/bin/env python3
"""Power-on reset schematic"""

from sheet import Sheet, run, symbol

POR_PORTS = ["VL", "VSS", "VREF", "IB", "HKOFF", "RST_N"]

# name, kind, drain, gate, source, bulk, w, l, note
POR_DEVICES = [
    ("M1", "pmos", "div5", "div5", "VL", "VL", 0.3, 4, "six equal diodes, each in its own well: div3 = VL/2"),
    ("M2", "pmos", "div4", "div4", "div5", "div5", 0.3, 4, ""),
    ("M3", "pmos", "div3", "div3", "div4", "div4", 0.3, 4, ""),
    ("M4", "pmos", "div2", "div2", "div3", "div3", 0.3, 4, ""),
    ("M5", "pmos", "div1", "div1", "div2", "div2", 0.3, 4, ""),
    ("M6", "pmos", "VSS", "VSS", "div1", "div1", 0.3, 4, ""),
    ("M7", "pmos", "div5", "reset", "VL", "VL", 0.3, 4, "shorts M1 after release: hysteresis, fraction 3/5"),
    ("M8", "nmos", "IB", "IB", "VSS", "VSS", 1, 4, ""),
    ("M9", "nmos", "tail", "IB", "VSS", "VSS", 1, 4, "tail 1:1 with IB"),
    ("M10", "nmos", "IB", "HKOFF", "VSS", "VSS", 0.3, 0.5, ""),
    ("M11", "nmos", "mirror", "div3", "tail", "VSS", 1, 2, "small pair: little load on div3"),
    ("M12", "nmos", "compare", "VREF", "tail", "VSS", 1, 2, ""),
    ("M13", "pmos", "mirror", "mirror", "VL", "VL", 1, 2, ""),
    ("M14", "pmos", "compare", "mirror", "VL", "VL", 1, 2, ""),
    ("M15", "nmos", "compare", "HKOFF", "VSS", "VSS", 0.3, 0.5, ""),
    ("M17", "pmos", "low", "compare", "VL", "VL", 0.3, 0.5,
     "second stage: the first stage cannot pull compare below its tail"),
    ("M18", "nmos", "low", "IB", "VSS", "VSS", 0.3, 8, ""),
    ("M19", "pmos", "good", "low", "VL", "VL", 0.3, 0.5, ""),
    ("M20", "nmos", "good", "low", "VSS", "VSS", 0.3, 0.5, ""),
    ("M29", "nmos", "timer", "VREF", "sink", "VSS", 0.3, 1, "gated by VREF: the timer runs only once the reference is up"),
    ("M16", "nmos", "sink", "IB", "VSS", "VSS", 1, 4, "timer sink 1:1 with IB, about 7 us"),
    ("M31", "pmos", "timer", "good", "VL", "VL", 0.3, 0.5,
     "rearms the timer while V_L is below the threshold, and holds it while HKOFF is high"),
    ("M21", "pmos", "timer_done", "timer", "VL", "VL", 0.3, 2, "L=2u: small crowbar while the timer falls"),
    ("M22", "nmos", "timer_done", "timer", "VSS", "VSS", 0.3, 2, ""),
    ("M23", "pmos", "reset", "good", "VL", "VL", 0.3, 0.5, ""),
    ("M24", "pmos", "reset", "timer_done", "VL", "VL", 0.3, 0.5, ""),
    ("M25", "nmos", "reset", "good", "nand_mid", "VSS", 0.3, 0.5, ""),
    ("M26", "nmos", "nand_mid", "timer_done", "VSS", "VSS", 0.3, 0.5, ""),
    ("M27", "pmos", "RST_N", "reset", "VL", "VL", 0.3, 0.5, ""),
    ("M28", "nmos", "RST_N", "reset", "VSS", "VSS", 0.3, 0.5, ""),
]

# name, top, bottom, side in um, note
POR_CAPS = [
    ("C1", "VL", "div5", 14, "C1..C6 equal: the divider keeps its ratio while its pA current is too slow"),
    ("C2", "div5", "div4", 14, ""),
    ("C3", "div4", "div3", 14, ""),
    ("C4", "div3", "div2", 14, ""),
    ("C5", "div2", "div1", 14, ""),
    ("C6", "div1", "VSS", 14, ""),
    ("C7", "VL", "timer", 12, "timer follows V_L up on a fast ramp"),
    ("C8", "VL", "mirror", 4, "C8..C15: each decision node holds its power-up rail and slews at a bounded rate"),
    ("C9", "VL", "low", 4, ""),
    ("C10", "VL", "reset", 4, ""),
    ("C11", "compare", "VSS", 4, ""),
    ("C12", "good", "VSS", 4, ""),
    ("C13", "timer_done", "VSS", 4, ""),
    ("C14", "nand_mid", "VSS", 4, ""),
    ("C15", "RST_N", "VSS", 4, ""),
]


def por(directory):
    sheet = Sheet()
    sheet.ports(POR_PORTS)
    for index, (name, kind, drain, gate, source, bulk, width, length, note) in enumerate(POR_DEVICES):
        x, y = 200 + (index % 6) * 300, 200 + (index // 6) * 250
        sheet.mos(kind, name, x, y, drain, gate, source, bulk, width, length)
        if note:
            sheet.text(x - 40, y + 50, note)
    for index, (name, top, bottom, side, note) in enumerate(POR_CAPS):
        x, y = 200 + (index % 6) * 300, 1650 + (index // 6) * 250
        sheet.cap(name, x, y, top, bottom, side, side)
        if note:
            sheet.text(x - 40, y + 50, note)
    sheet.write(f"{directory}/por.sch", "reference_por.py")
    symbol(f"{directory}/por.sym", POR_PORTS)


if __name__ == "__main__":
    run(por)
