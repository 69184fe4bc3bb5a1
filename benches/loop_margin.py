#!/usr/bin/env python3
"""Phase margin of the limiter loop"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import post  # noqa: E402


class MarginError(RuntimeError):
    pass


def read_loop(path):
    """Frequency and complex loop gain from an ngspice wrdata file of real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MarginError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 4:
        raise MarginError(f"{path}: expected rows of frequency, real, frequency, imaginary; got {data.shape}")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(data)):
        raise MarginError(f"{path}: frequencies do not rise or a value is not finite")
    return frequency, data[:, 1] + 1j * data[:, 3]


def phase_margin(frequency, loop):
    """Phase margin in degrees at the first unity crossing from above, and that frequency.
    A loop whose gain never falls through unity has no margin and fails."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[-1] >= 1:
        raise MarginError(f"the loop gain is {magnitude[-1]:.3g} at {frequency[-1]:.3g} Hz, so the AC solution is not the circuit's")
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if crossings.size == 0:
        raise MarginError("the loop gain never falls through unity")
    if abs(phase[0]) >= 90:
        raise MarginError(f"the loop gain starts at {phase[0]:.0f} deg, so the feedback is not negative")
    k = crossings[0]
    fraction = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    at_crossing = phase[k] + fraction * (phase[k + 1] - phase[k])
    crossing = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    return 180.0 + at_crossing, crossing


def check_log(folder):
    """ngspice falls back to a pseudo-transient where Newton fails, and that lands anywhere, often
    in the reference's zero state, so such a run gives no margin."""
    if "Transient op started" in post.run_log(folder, MarginError):
        raise MarginError("an operating point fell back to a pseudo-transient, so its state is not the circuit's")


def main(folder):
    check_log(folder)
    files = sorted(Path(folder).glob("loop_*"), key=lambda p: int(p.name.split("_")[1].split(".")[0]))
    if not files:
        raise MarginError(f"no loop_N files in {folder}")
    for path in files:
        frequency, loop = read_loop(path)
        margin, crossing = phase_margin(frequency, loop)
        print(f"loop_margin: {path.name}: {margin:.1f} deg at {crossing:.4g} Hz, DC gain {abs(loop[0]):.3g}")
        print(f"phase_margin_deg = {margin:.3f}")
        print(f"ugf_hz = {crossing:.6g}")


if __name__ == "__main__":
    post.command("loop_margin", main, MarginError)
