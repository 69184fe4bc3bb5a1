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

# L-match (spice/lmatch.spice)
MATCH_L = 153e-9
MATCH_Q = 30
MATCH_C = 1.5e-15 * 6.4 * 6.4

# From the first rf_m15dbm transient at tt (schematic): the chain's own input
# capacitance, and the share of the RF node's swing that reaches each diode
CHAIN_CAPACITANCE = 135e-15
COUPLING = 0.89

# Power the chain takes beyond its diodes' conduction (junctions to the substrate,
# reverse current, stage-node ripple), as a conductance at RF, from the same run
CHAIN_LOSS_CONDUCTANCE = 44e-6

PARAMS = Path(__file__).with_name("dtmos_params.json")


def diode(corner):
    """I_S of one multiplier diode and n phi_t at a corner, from the fitted DC sweep."""
    table = json.loads(PARAMS.read_text())["corners"]
    if corner not in table:
        raise KeyError(f"no fitted diode for corner {corner}")
    entry = table[corner]
    return entry["i_s_per_um"] * DIODE_WIDTH_UM, entry["n_phi_t"]
