#!/usr/bin/env python3
"""Multiplier schematic"""

from sheet import Sheet, run, symbol

PORTS = ["RF", "VL", "VSS"]
STAGES = 8
DIODE_W, DIODE_L, DIODE_NG = 24, 0.13, 4
PUMP_SIDE = 25.8
RESERVOIR_SIDE = 57.7
RESERVOIR_PLATES = 4

NOTES = [
    "Dickson chain of DTMOS pMOS diodes",
    "diode: gate, drain and n-well on the cathode, source is the anode",
    "w=24u: I_S against input capacitance; 48u gave 215 fF at RF and a lower match voltage",
    "l=0.13u: minimum, for the highest I_S",
    "coupling and storage 1 pF: 10x the 60 fF node parasitics, I_L/(fC) under 3 mV",
    "C_L 20 pF: ripple and the dominant pole of the limiter loop, four 5 pF plates",
]


def multiplier(directory):
    sheet = Sheet()
    sheet.ports(PORTS)
    for row, note in enumerate(NOTES):
        sheet.text(0, -260 + 30 * row, note)

    # Diodes from VSS up to VL
    nodes = ["VSS"] + [f"n{k}" for k in range(1, STAGES)] + ["VL"]
    for k in range(1, STAGES + 1):
        cathode = nodes[k]
        sheet.mos("pmos", f"M{k}", (k - 1) * 200, 0, cathode, cathode, nodes[k - 1], cathode, DIODE_W, DIODE_L, DIODE_NG)

    # Odd nodes coupled to RF, even nodes stored to VSS
    # Coupling caps put the top plate on RF, so the bottom plate's substrate load sits on the
    # stage node and not on the matched RF node
    for k in range(1, STAGES):
        x = (k - 1) * 200 + 100
        if k % 2:
            sheet.cap(f"CC{k}", x, 300, "RF", f"n{k}", PUMP_SIDE, PUMP_SIDE)
        else:
            sheet.cap(f"CS{k}", x, 300, f"n{k}", "VSS", PUMP_SIDE, PUMP_SIDE)

    # Reservoir
    for k in range(1, RESERVOIR_PLATES + 1):
        sheet.cap(f"CL{k}", 1500 + (k - 1) * 120, 300, "VL", "VSS", RESERVOIR_SIDE, RESERVOIR_SIDE)

    sheet.write(f"{directory}/multiplier.sch", "chain.py")
    symbol(f"{directory}/multiplier.sym", PORTS)


if __name__ == "__main__":
    run(multiplier)
