#!/usr/bin/env python3
"""Limiter schematic"""
import sys
from pathlib import Path

from sheet import Sheet, symbol

PORTS = ["VL", "VSS", "VREF", "IB", "HKOFF"]

# name, kind, drain, gate, source, bulk, w, l, ng, note
DEVICES = [
    ("MB0", "nmos", "IB", "IB", "VSS", "VSS", 2, 4, 1, "IB diode: 20 nA from the reference"),
    ("MK1", "nmos", "IB", "HKOFF", "VSS", "VSS", 0.5, 0.5, 1, "HKOFF stops the bias"),
    ("MB1", "nmos", "PB", "IB", "VSS", "VSS", 0.5, 4, 1, "1/4 of IB"),
    ("MPB", "pmos", "PB", "PB", "VL", "VL", 1, 4, 1, ""),
    ("MPT", "pmos", "TAIL", "PB", "VL", "VL", 2, 4, 1, "tail 10 nA"),
    ("M1", "pmos", "NA", "DIV", "TAIL", "TAIL", 1, 2, 1, "pMOS pair: VREF at 0.4 V is too low for nMOS"),
    ("M2", "pmos", "NB", "VREF", "TAIL", "TAIL", 1, 2, 1, ""),
    ("M3", "nmos", "NA", "NA", "VSS", "VSS", 1, 4, 1, ""),
    ("M4", "nmos", "G", "NA", "VSS", "VSS", 1, 4, 1, "output mirrors: G swings to within 0.15 V of either rail"),
    ("M5", "nmos", "NB", "NB", "VSS", "VSS", 1, 4, 1, ""),
    ("M6", "nmos", "PD", "NB", "VSS", "VSS", 1, 4, 1, ""),
    ("M7", "pmos", "PD", "PD", "VL", "VL", 1, 4, 1, ""),
    ("M8", "pmos", "G", "PD", "VL", "VL", 1, 4, 1, ""),
    ("MD1", "pmos", "N1", "N1", "VL", "VL", 0.5, 4, 1, "divider: six equal pMOS, own wells, DIV = VL/3"),
    ("MD2", "pmos", "N2", "N2", "N1", "N1", 0.5, 4, 1, ""),
    ("MD3", "pmos", "N3", "N3", "N2", "N2", 0.5, 4, 1, ""),
    ("MD4", "pmos", "DIV", "DIV", "N3", "N3", 0.5, 4, 1, ""),
    ("MD5", "pmos", "N5", "N5", "DIV", "DIV", 0.5, 4, 1, ""),
    ("MD6", "pmos", "VSS", "VSS", "N5", "N5", 0.5, 4, 1, ""),
    ("MS", "nmos", "VL", "G", "VSS", "VSS", 3, 0.5, 2, "shunt: 300 uA at ss_cold with G 0.3 V below VL, narrow for leakage at ff_hot"),
    ("MLK", "nmos", "G", "VSS", "VSS", "VSS", 0.5, 0.5, 1, "off device: slow leak of G"),
]


def limiter(directory):
    sheet = Sheet()
    sheet.ports(PORTS)
    for index, (name, kind, drain, gate, source, bulk, width, length, fingers, note) in enumerate(DEVICES):
        x, y = 200 + (index % 6) * 300, 200 + (index // 6) * 250
        sheet.mos(kind, name, x, y, drain, gate, source, bulk, width, length, fingers)
        if note:
            sheet.text(x - 40, y + 50, note)
    sheet.cap("CF", 200, 1250, "VL", "G", 8.2, 8.2)
    sheet.text(240, 1250, "CF: proportional path and clamp before VREF starts")
    sheet.write(f"{directory}/limiter.sch", "limiter.py")
    symbol(f"{directory}/limiter.sym", PORTS)


if __name__ == "__main__":
    target = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[2] / "cells")
    limiter(target)
    print("wrote limiter to", target)
