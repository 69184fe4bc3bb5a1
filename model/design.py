"""junrect design values used by the model"""
import json
from pathlib import Path

STAGES = 8
DIODE_WIDTH_UM = 24.0
PUMP_CAPACITANCE = 1.0e-12
RESERVOIR = 20e-12
CLAMP_V = 1.22
HOUSEKEEPING_A = 0.2e-6
SINK_LSB_A = 125e-9

# Tester's drive and meter in test mode
TEST_FREQUENCY = 100e6
TEST_PEAK = 0.4
METER_OHMS = 10e6

# L-match (spice/lmatch.spice), chosen by model/sizing.py
CMIM_PER_UM2 = 1.5e-15
MATCH_L = 123.5e-9
MATCH_Q = 30
MATCH_C = CMIM_PER_UM2 * 3.2 * 3.2

# cap_cmim spread of the wcs and bcs corners
CAP_CORNER = {"tt": 1.0, "ss_cold": 1.1, "ff_hot": 0.9}

# From make chain-input (extracted multiplier, tt, V_L held at 1.2 V, at the
# 2.2 uA point): the chain's own input capacitance, and the share of the RF
# node's swing that reaches each diode
CHAIN_CAPACITANCE = 228e-15
COUPLING = 0.921

# Power the chain takes beyond its diodes' conduction, as a conductance at RF,
# from the same run. The schematic run gave 44 uS; the extracted chain at its
# operating point shows none within 1 uS.
CHAIN_LOSS_CONDUCTANCE = 0.0

PARAMS = Path(__file__).with_name("dtmos_params.json")


def diode(corner):
    """I_S of one multiplier diode and n phi_t at a corner, from the fitted DC sweep."""
    table = json.loads(PARAMS.read_text())["corners"]
    if corner not in table:
        raise KeyError(f"no fitted diode for corner {corner}")
    entry = table[corner]
    return entry["i_s_per_um"] * DIODE_WIDTH_UM, entry["n_phi_t"]
