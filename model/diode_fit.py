"""DTMOS diode parameters from a DC sweep"""
import numpy as np

# Forward window of the fit, as current per um of width
WINDOW_A_PER_UM = (1e-10, 1e-6)


def fit_diode(voltage, current, width_um):
    """I_S per um and n phi_t from I = I_S (exp(V / n phi_t) - 1) over the forward window."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    if voltage.shape != current.shape or voltage.ndim != 1 or not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise ValueError("voltage and current must be finite 1-D arrays of one length")
    if width_um <= 0:
        raise ValueError("width must be positive")
    density = current / width_um
    inside = (voltage > 0) & (density >= WINDOW_A_PER_UM[0]) & (density <= WINDOW_A_PER_UM[1])
    if np.count_nonzero(inside) < 4:
        raise ValueError(f"only {np.count_nonzero(inside)} points in the fit window")

    # Fit ln(I) against V, then refine with the -1 term
    slope, intercept = np.polyfit(voltage[inside], np.log(density[inside]), 1)
    if slope <= 0:
        raise ValueError("current does not rise with forward voltage")
    n_phi_t = 1 / slope
    i_s = np.exp(intercept)
    for _ in range(20):
        corrected = np.log(density[inside] / (1 - np.exp(-voltage[inside] / n_phi_t)))
        slope, intercept = np.polyfit(voltage[inside], corrected, 1)
        n_phi_t, i_s = 1 / slope, np.exp(intercept)
    return float(i_s), float(n_phi_t)
