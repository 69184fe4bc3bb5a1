"""Diode fit from the test-mode sweep"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.special import i0e

from . import design, rectifier

HEADER = ("code", "i_l_a", "v_l_v")
WINDOW_V = (0.35, 1.2)
MIN_POINTS = 8
MIN_SPAN = 8.0

# Far above the sink's 3.875 uA, so only a column of volts or a unit slip gets here
MAX_SINK_A = 1e-3


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Chain:
    """Chain and tester of a sweep. A pump_capacitance counts the square-clock pump drop
    (rectifier.chain_output), which the sine-driven chain does not show, and an infinite
    meter_ohms leaves out the meter's current."""
    v_p: float = design.TEST_PEAK
    frequency: float = design.TEST_FREQUENCY
    pump_capacitance: float | None = None
    stages: int = design.STAGES
    coupling: float = design.COUPLING
    meter_ohms: float = design.METER_OHMS

    def current(self, i_l, v_l, offset):
        """Current through every diode: the sink, the meter and the offset."""
        return i_l + v_l / self.meter_ohms + offset

    def output(self, i_l, v_l, i_s, n_phi_t, offset=0.0):
        """V_L of the chain (Bessel form) with the meter's current taken at the reading v_l."""
        return rectifier.chain_output(self.stages, self.coupling * self.v_p, self.current(i_l, v_l, offset), i_s, n_phi_t,
                                      self.pump_capacitance, self.frequency)

    def pump_drop(self, current):
        if not self.pump_capacitance:
            return 0.0 * current
        return (self.stages // 2) * current / (self.frequency * self.pump_capacitance)


@dataclass(frozen=True)
class Sweep:
    code: np.ndarray
    i_l: np.ndarray
    v_l: np.ndarray


@dataclass(frozen=True)
class Fit:
    i_s: float
    n_phi_t: float
    offset: float
    points: int
    span: float
    rms: float


def parse_sweep(text, name="sweep"):
    """Codes, sink currents and V_L readings of a sweep file's text."""
    rows = []
    header = None
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = [field.strip() for field in stripped.split(",")]
        if header is None:
            if tuple(fields) != HEADER:
                raise SweepError(f"{name} line {number}: header must be {','.join(HEADER)}, found {stripped}")
            header = number
            continue
        if len(fields) != len(HEADER):
            raise SweepError(f"{name} line {number}: {len(fields)} fields where {len(HEADER)} ({','.join(HEADER)}) "
                             f"are expected; is the line cut short?")
        try:
            code, i_l, v_l = int(fields[0]), float(fields[1]), float(fields[2])
        except ValueError:
            raise SweepError(f"{name} line {number}: not a number in {stripped}") from None
        if not (math.isfinite(i_l) and math.isfinite(v_l)):
            raise SweepError(f"{name} line {number}: I_L and V_L must be finite, found {stripped}")
        rows.append((code, i_l, v_l))
    if header is None:
        raise SweepError(f"{name} is empty (no header {','.join(HEADER)} and no points)")
    if not rows:
        raise SweepError(f"{name} has a header but no points")
    code, i_l, v_l = (np.array(column) for column in zip(*rows))
    return Sweep(code, i_l.astype(float), v_l.astype(float))


def read_sweep(path):
    try:
        text = open(path, encoding="utf-8").read()
    except OSError as error:
        raise SweepError(f"cannot read {path}: {error.strerror}") from None
    return parse_sweep(text, str(path))


def check_readings(sweep, chain):
    """Refuse readings that no sink or chain gives, such as volts in the current column or mV."""
    for code, i_l, v_l in zip(sweep.code, sweep.i_l, sweep.v_l):
        if not 0 <= i_l <= MAX_SINK_A:
            raise SweepError(f"I_L of {i_l:g} A at code {code} is not a sink current (0 to {MAX_SINK_A:g} A); "
                             f"are the I_L and V_L columns swapped?")
        if v_l > chain.stages * chain.v_p:
            raise SweepError(f"V_L of {v_l:g} V at code {code} is above the {chain.stages * chain.v_p:g} V that "
                             f"{chain.stages} diodes at V_P {chain.v_p:g} V can give; is V_L in millivolts?")


def window(sweep):
    """Points with V_L in the fit window, in the order of I_L, after the rules on their number,
    slope and span."""
    inside = (sweep.v_l >= WINDOW_V[0]) & (sweep.v_l <= WINDOW_V[1])
    order = np.argsort(sweep.i_l[inside], kind="stable")
    code, i_l, v_l = (column[inside][order] for column in (sweep.code, sweep.i_l, sweep.v_l))
    count = len(i_l)
    if count < MIN_POINTS:
        raise SweepError(f"{count} point{'' if count == 1 else 's'} with V_L in {WINDOW_V[0]} to {WINDOW_V[1]} V, "
                         f"at least {MIN_POINTS} are needed")
    if i_l[0] <= 0:
        raise SweepError(f"I_L of {i_l[0]:g} A at code {code[0]} in the window; the span needs a positive current")
    for k in range(count - 1):
        if i_l[k + 1] > i_l[k] and v_l[k + 1] >= v_l[k]:
            raise SweepError(f"V_L rises with load, from {v_l[k]:.4f} V at code {code[k]} to {v_l[k + 1]:.4f} V "
                             f"at code {code[k + 1]}")
    span = i_l[-1] / i_l[0]
    if span < MIN_SPAN:
        raise SweepError(f"I_L spans a factor {span:.2f} ({i_l[0]:g} to {i_l[-1]:g} A) over the {count} points "
                         f"in the window, at least {MIN_SPAN:g} is needed")
    return Sweep(code, i_l, v_l), span


def first_guess(points, chain):
    """I_S and n phi_t from a straight line of V_L against ln I, with no offset."""
    current = chain.current(points.i_l, points.v_l, 0.0)
    slope, intercept = np.polyfit(np.log(current), points.v_l + chain.pump_drop(current), 1)
    n_phi_t = -slope / chain.stages
    if not n_phi_t > 0:
        raise SweepError("V_L does not fall with the chain's current")
    v_p = chain.coupling * chain.v_p
    per_diode = v_p + n_phi_t * math.log(i0e(v_p / n_phi_t))
    log_i_s = (intercept / chain.stages - per_diode) / n_phi_t
    return log_i_s, n_phi_t


def fit_sweep(sweep, chain=Chain()):
    """I_S of one diode, n phi_t and the offset current, by least squares on V_L over the window."""
    check_readings(sweep, chain)
    points, span = window(sweep)
    log_i_s, n_phi_t = first_guess(points, chain)

    # Bound the offset so that every point's current stays positive, because ln(1 + I/I_S) needs it
    floor = -0.9 * float(np.min(chain.current(points.i_l, points.v_l, 0.0)))
    ceiling = 10 * float(np.max(points.i_l))
    lower = np.array([math.log(1e-20), 1e-3, floor])
    upper = np.array([math.log(1e-2), 0.5, ceiling])
    start = np.clip([log_i_s, n_phi_t, 0.0], lower + 1e-9 * np.abs(lower), upper - 1e-9 * np.abs(upper))

    def residuals(parameters):
        i_s = math.exp(parameters[0])
        return np.array([chain.output(i_l, v_l, i_s, parameters[1], parameters[2]) - v_l
                         for i_l, v_l in zip(points.i_l, points.v_l)])

    result = least_squares(residuals, start, bounds=(lower, upper), x_scale=[1.0, 1e-2, 1e-8],
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise SweepError(f"the fit did not converge: {result.message}")
    for value, low, high, name in zip(result.x, lower, upper, ("ln I_S", "n phi_t", "offset")):
        if np.isclose(value, low, rtol=1e-6, atol=0) or np.isclose(value, high, rtol=1e-6, atol=0):
            raise SweepError(f"the fit ended at the bound of {name} ({value:g}); the sweep does not fit the chain")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return Fit(math.exp(result.x[0]), float(result.x[1]), float(result.x[2]), len(points.i_l), float(span), rms)


def fit_file(path, chain=Chain()):
    return fit_sweep(read_sweep(path), chain)


def report(fit):
    return "\n".join([f"i_s_a = {fit.i_s:.4e}", f"n_phi_t_v = {fit.n_phi_t:.5f}", f"offset_a = {fit.offset:.3e}",
                      f"points = {fit.points}", f"span = {fit.span:.2f}", f"rms_mv = {fit.rms * 1e3:.3f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.fitter",
                                     description="Fit I_S and n phi_t of the chain's diodes to a test-mode sweep.")
    parser.add_argument("sweep", help="CSV file with the header code,i_l_a,v_l_v")
    parser.add_argument("--vp", type=float, default=design.TEST_PEAK, help="peak RF drive (V)")
    parser.add_argument("--frequency", type=float, default=design.TEST_FREQUENCY, help="RF frequency (Hz)")
    parser.add_argument("--pump-capacitance", type=float, default=None,
                        help="pump capacitor (F) of a square-clocked chain; leave out for the sine carrier")
    parser.add_argument("--stages", type=int, default=design.STAGES, help="diodes in the chain")
    parser.add_argument("--coupling", type=float, default=design.COUPLING, help="share of V_P that reaches each diode")
    parser.add_argument("--meter-ohms", type=float, default=design.METER_OHMS, help="meter input resistance (ohm)")
    arguments = parser.parse_args(argv)
    chain = Chain(arguments.vp, arguments.frequency, arguments.pump_capacitance, arguments.stages,
                  arguments.coupling, arguments.meter_ohms)
    pump_ok = chain.pump_capacitance is None or chain.pump_capacitance > 0
    if not (chain.v_p > 0 and chain.frequency > 0 and pump_ok and chain.stages > 0
            and 0 < chain.coupling <= 1 and chain.meter_ohms > 0):
        print("fitter: V_P, frequency, pump capacitance, stages and meter resistance must be positive, "
              "and the coupling within 0 to 1", file=sys.stderr)
        return 1
    try:
        fit = fit_file(arguments.sweep, chain)
    except SweepError as error:
        print(f"fitter: {error}", file=sys.stderr)
        return 1
    print(report(fit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
