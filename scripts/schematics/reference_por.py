#!/usr/bin/env python3
"""Power-on reset schematic"""

from sheet import Sheet, run, symbol

POR_PORTS = ["VL", "VSS", "VREF", "IB", "HKOFF", "RST_N"]

# Divider: 17 equal pMOS diodes, each in its own well, between VL and VSS
DIVIDER_NODES = ["VL"] + [f"div{k}" for k in range(16, 0, -1)] + ["VSS"]
DIVIDER = [
    (f"M{k + 1}", "pmos", lower, lower, upper, upper, 10, 0.5, "")
    for k, (upper, lower) in enumerate(zip(DIVIDER_NODES, DIVIDER_NODES[1:]))
]
DIVIDER[0] = DIVIDER[0][:-1] + (
    "div8 = 8/17 of VL, 8/14 after release. W/L = 20: about 0.3 nA at 1.2 V, tt",)

# name, kind, drain, gate, source, bulk, w, l, note
POR_DEVICES = DIVIDER + [
    ("M18", "pmos", "div16", "reset", "VL", "VL", 0.3, 4,
     "M18..M20 short M1..M3 after release, one switch per node so that none floats"),
    ("M19", "pmos", "div15", "reset", "VL", "VL", 0.3, 4, ""),
    ("M20", "pmos", "div14", "reset", "VL", "VL", 0.3, 4, ""),

    # bias from IB
    ("M21", "nmos", "IB", "IB", "VSS", "VSS", 1, 4, ""),
    ("M22", "nmos", "IB", "HKOFF", "VSS", "VSS", 0.3, 0.5, ""),
    ("M23", "nmos", "pbias", "IB", "VSS", "VSS", 0.15, 4, ""),
    ("M24", "pmos", "pbias", "pbias", "VL", "VL", 0.5, 2, "pbias: every pull-up of the logic is limited from here"),

    # comparator: div8 against VREF
    ("M25", "nmos", "tail", "IB", "VSS", "VSS", 0.5, 4, "tail about IB/2"),
    ("M26", "nmos", "mirror", "div8", "tail", "VSS", 1, 2, ""),
    ("M27", "nmos", "compare", "VREF", "tail", "VSS", 1, 2, ""),
    ("M28", "pmos", "mirror", "mirror", "VL", "VL", 1, 2, ""),
    ("M29", "pmos", "compare", "mirror", "VL", "VL", 1, 2, ""),
    ("M30", "nmos", "compare", "HKOFF", "VSS", "VSS", 0.3, 0.5, ""),
    ("M31", "pmos", "low", "compare", "VL", "VL", 0.3, 0.5,
     "second stage: the first stage cannot pull compare below its tail"),
    ("M32", "nmos", "low", "IB", "VSS", "VSS", 0.3, 8, ""),

    # second comparator: VREF against div4 = 4/17 of VL
    ("M33", "nmos", "ok_tail", "IB", "VSS", "VSS", 0.15, 4, ""),
    ("M34", "nmos", "ok_mirror", "VREF", "ok_tail", "VSS", 1, 2,
     "the timer runs only while VREF is above div4, so release waits for a VREF in range"),
    ("M35", "nmos", "ok_out", "div4", "ok_tail", "VSS", 1, 2, ""),
    ("M36", "pmos", "ok_mirror", "ok_mirror", "VL", "VL", 1, 2, ""),
    ("M37", "pmos", "ok_out", "ok_mirror", "VL", "VL", 1, 2, ""),
    ("M38", "pmos", "vref_low", "ok_out", "VL", "VL", 0.3, 0.5, ""),
    ("M39", "nmos", "vref_low", "IB", "VSS", "VSS", 0.3, 8, ""),

    # logic: release edges are pulled through pbias or an IB mirror only, so nothing releases
    # without the reference's bias and every release edge has a bounded slew
    ("M40", "pmos", "good_top", "pbias", "VL", "VL", 1, 2, ""),
    ("M41", "pmos", "good", "low", "good_top", "VL", 0.3, 0.5, ""),
    ("M42", "nmos", "good", "low", "VSS", "VSS", 0.3, 0.5, ""),
    ("M43", "pmos", "ok_top", "pbias", "VL", "VL", 1, 2, ""),
    ("M44", "pmos", "vref_ok", "vref_low", "ok_top", "VL", 0.3, 0.5, ""),
    ("M45", "nmos", "vref_ok", "vref_low", "VSS", "VSS", 0.3, 0.5, ""),

    # timer
    ("M46", "pmos", "timer", "good", "VL", "VL", 0.3, 0.5, "rearms the timer while V_L is below the threshold"),
    ("M47", "nmos", "timer", "vref_ok", "sink", "VSS", 0.3, 1, ""),
    ("M48", "nmos", "timer", "RST_N", "sink", "VSS", 0.3, 1, "holds the timer at VSS after release"),
    ("M49", "nmos", "sink", "IB", "VSS", "VSS", 0.3, 4, "about IB/3"),
    ("M50", "pmos", "done_top", "pbias", "VL", "VL", 1, 2, ""),
    ("M51", "pmos", "timer_done", "timer", "done_top", "VL", 0.3, 0.5, ""),
    ("M52", "nmos", "timer_done", "timer", "VSS", "VSS", 0.3, 0.5, ""),

    # reset = NAND(good, timer_done), then RST_N
    ("M53", "pmos", "reset", "good", "VL", "VL", 0.3, 0.5, ""),
    ("M54", "pmos", "reset", "timer_done", "VL", "VL", 0.3, 0.5, ""),
    ("M55", "nmos", "reset", "good", "nand_mid", "VSS", 0.3, 0.5, ""),
    ("M56", "nmos", "nand_mid", "timer_done", "nand_bottom", "VSS", 0.3, 0.5, ""),
    ("M57", "nmos", "nand_bottom", "IB", "VSS", "VSS", 0.5, 4, ""),
    ("M58", "pmos", "out_top", "pbias", "VL", "VL", 1, 2,
     "RST_N rises only through pbias: without IB, or with HKOFF high, it cannot leave VSS"),
    ("M59", "pmos", "RST_N", "reset", "out_top", "VL", 0.3, 0.5, ""),
    ("M60", "nmos", "RST_N", "reset", "VSS", "VSS", 0.3, 0.5, ""),
    ("M61", "nmos", "RST_N", "HKOFF", "VSS", "VSS", 0.3, 0.5, ""),
]

# name, top, bottom, side in um, multiplier, note
POR_CAPS = [
    ("C1", "VL", "div14", 10, 4, "C1..C4 = 4:2:3:3 units, the inverse of the diode counts they span"),
    ("C2", "div14", "div8", 10, 2, ""),
    ("C3", "div8", "div4", 10, 3, ""),
    ("C4", "div4", "VSS", 10, 3, ""),
    ("C5", "VL", "div8", 3, 1, "balances the gate load of the comparator on div8"),
    ("C6", "VL", "timer", 12, 1, "timer follows V_L up on a fast ramp, about 20 us at IB/3"),
    ("C7", "VL", "mirror", 4, 1, "C7..C17: each decision node starts at the rail that keeps RST_N low"),
    ("C8", "VL", "low", 4, 1, ""),
    ("C9", "VL", "reset", 4, 1, ""),
    ("C10", "compare", "VSS", 4, 1, ""),
    ("C11", "good", "VSS", 4, 1, ""),
    ("C12", "timer_done", "VSS", 4, 1, ""),
    ("C13", "RST_N", "VSS", 4, 1, ""),
    ("C14", "VL", "ok_mirror", 4, 1, ""),
    ("C15", "ok_out", "VSS", 4, 1, ""),
    ("C16", "VL", "vref_low", 4, 1, ""),
    ("C17", "vref_ok", "VSS", 4, 1, ""),
]


def por(directory):
    sheet = Sheet()
    sheet.ports(POR_PORTS)
    for index, (name, kind, drain, gate, source, bulk, width, length, note) in enumerate(POR_DEVICES):
        x, y = 200 + (index % 6) * 300, 200 + (index // 6) * 250
        flavour, kind = kind.split("_") if "_" in kind else ("lv", kind)
        sheet.mos(kind, name, x, y, drain, gate, source, bulk, width, length, flavour=flavour)
        if note:
            sheet.text(x - 40, y + 50, note)
    for index, (name, top, bottom, side, count, note) in enumerate(POR_CAPS):
        x, y = 200 + (index % 6) * 300, 450 + (len(POR_DEVICES) // 6 + index // 6) * 250
        sheet.cap(name, x, y, top, bottom, side, side, count)
        if note:
            sheet.text(x - 40, y + 50, note)
    sheet.write(f"{directory}/por.sch", "reference_por.py")
    symbol(f"{directory}/por.sym", POR_PORTS)


if __name__ == "__main__":
    run(por)
