#!/usr/bin/env python3
"""Limiter loop on the chain's line"""
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop_margin  # noqa: E402
from loop_margin import MarginError  # noqa: E402
import post  # noqa: E402
import rf_run  # noqa: E402
from rf_run import BenchError  # noqa: E402

DECK = ROOT / "benches" / "limiter_loop.sp"
FIELD_DECK = ROOT / "benches" / "rf_field.sp"

# Chain's lines: placeholder, available power, printed figure and run name. The light clamp
# currents sit on the -15 dBm line, the heavy ones on the 0 dBm line.
LINES = (
    ("CHAIN_OHMS_LIGHT", -15, "chain_m15dbm_kohm", "line_m15dbm"),
    ("CHAIN_OHMS_FULL", 0, "chain_0dbm_kohm", "line_0dbm"),
)


def carrier_hz(path=FIELD_DECK):
    """Carrier frequency from the .param fc of the RF deck, as rf_run takes it."""
    _, _, params = rf_run.parse_deck(path, {})
    if "fc" not in params:
        raise BenchError(f"{path} has no .param fc")
    frequency = rf_run.spice_number(params["fc"])
    if not frequency > 0:
        raise BenchError(f"{path}: the carrier frequency {params['fc']} is not positive")
    return frequency


def ohms_text(name, value):
    """A resistance as the deck takes it; it must be a positive finite number."""
    try:
        ohms = float(value)
    except (TypeError, ValueError):
        raise BenchError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(ohms) or ohms <= 0:
        raise BenchError(f"{name} is not a positive finite resistance: {value!r}")
    return f"{ohms:.6g}"


def loop_deck(template, header, netlist, ohms):
    """The loop deck with the header and netlist included after its title and each resistance of
    ohms, by placeholder name, put in for $NAME."""
    text = template
    for name, value in ohms.items():
        if f"${name}" not in text:
            raise BenchError(f"the loop deck has no placeholder ${name}")
        text = text.replace(f"${name}", ohms_text(name, value))

    # Refuse a placeholder left without a value
    left = sorted(set(re.findall(r"\$CHAIN_\w+", text)))
    if left:
        raise BenchError(f"no value for {', '.join(left)} in the loop deck")
    title, _, body = text.partition("\n")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def operating_points(log):
    """(V_L, shunt current in A) of each loop from the deck's clamp_v and shunt_a lines."""
    points = []
    for volts, amps in re.findall(r"^clamp_v = (\S+)\s*\nshunt_a = (\S+)\s*$", log, re.M):
        try:
            points.append((float(volts), float(amps)))
        except ValueError:
            raise BenchError(f"an operating point is not a number: clamp_v {volts}, shunt_a {amps}") from None
    # Count every line, so that a lone or garbled one is not skipped
    if not points or len(re.findall(r"^(?:clamp_v|shunt_a) =", log, re.M)) != 2 * len(points):
        raise BenchError("the run log has no operating point, or a clamp_v without its shunt_a")
    for volts, amps in points:
        if not (math.isfinite(volts) and math.isfinite(amps)) or volts <= 0 or amps <= 0:
            raise BenchError(f"an operating point found no value: clamp_v {volts}, shunt_a {amps}")
    return points


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    frequency = carrier_hz()
    print(f"limiter_loop at {corner}: chain's lines at {' and '.join(f'{line[1]:g}' for line in LINES)} dBm, "
          f"{frequency / 1e6:g} MHz", flush=True)

    # Take the chain's own lines
    ohms, figures = {}, {}
    for name, p_dbm, figure, run in LINES:
        _, (_, resistance) = rf_run.chain_line(header, netlist, p_dbm, frequency, folder, run)
        ohms[name] = resistance
        figures[figure] = resistance / 1e3

    # Drop loop files of an earlier run
    for stale in folder.glob("loop_*"):
        stale.unlink()

    # Run the loop deck
    deck = loop_deck(DECK.read_text(), header, netlist, ohms)
    print(f"limiter_loop: loop deck behind {', '.join(f'{value / 1e3:.1f} kohm' for value in ohms.values())}", flush=True)
    _, seconds = rf_run.run_ngspice(deck, folder, "run", strict=False)
    print(f"limiter_loop: run.sp done in {seconds:.1f} s", flush=True)

    # Check the operating points
    loop_margin.check_log(folder)
    points = operating_points(post.run_log(folder, BenchError))
    loops = list(folder.glob("loop_*"))
    if len(loops) != len(points):
        raise BenchError(f"the run wrote {len(loops)} loop files for {len(points)} operating points")
    for index, (volts, amps) in enumerate(points):
        print(f"limiter_loop: loop_{index} at {amps * 1e6:.4g} uA in the shunts, V_L {volts:.4f} V", flush=True)

    # Print the margins and figures
    loop_margin.main(folder)
    for volts, amps in points:
        print(f"clamp_v = {volts:.6g}")
        print(f"shunt_ua = {amps * 1e6:.6g}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


if __name__ == "__main__":
    post.guarded("limiter_loop", main, (BenchError, MarginError, KeyError, OSError))
