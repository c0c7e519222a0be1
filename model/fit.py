"""Least-squares fits of the device laws in model.vref to block runs."""

import numpy as np
from scipy.optimize import least_squares

from model.vref import Junction, Mirror, Resistor, T0_C


def _checked(*columns):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    if any(array.shape != arrays[0].shape or array.ndim != 1 for array in arrays):
        raise ValueError("the columns of a fit must be one-dimensional and of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise ValueError("a fit's data are not all finite")
    return arrays


def fit_junction(currents, temps_c, vbes):
    """Junction from V_BE at several currents and temperatures; returns it and the rms error."""
    currents, temps_c, vbes = _checked(currents, temps_c, vbes)
    if currents.size < 8 or np.unique(currents.round(15)).size < 2 or np.ptp(temps_c) < 20:
        raise ValueError("a junction fit needs two or more currents over 20 C or more")
    if np.any(currents <= 0):
        raise ValueError("a junction fit needs positive currents")

    def error(p):
        return Junction(*p).vbe(currents, temps_c) - vbes

    # start from the ideal part alone, then add the non-ideal part a decade or two below it
    ideal = least_squares(lambda p: Junction(*p).vbe(currents, temps_c) - vbes, [np.log(1e-17), 1.0, 1.1, 3.0],
                          x_scale=[1.0, 0.01, 0.01, 0.5], method="lm")
    start = list(ideal.x) + [ideal.x[0] - 3.0, 1.1, ideal.x[2]]
    result = least_squares(error, start, x_scale=[1.0, 0.01, 0.01, 0.5, 1.0, 0.05, 0.05], method="lm")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    n, eg = result.x[1], result.x[2]
    if not result.success or not 0.9 < n < 1.3 or not 0.5 < eg < 1.6 or not 0.5 < result.x[5] < 4:
        raise ValueError(f"the junction fit failed: {result.message} (n {n:.4g}, E_g {eg:.4g} V)")
    return Junction(*result.x), rms


def fit_resistor(temps_c, ohms):
    """Resistor from a string's value against temperature; returns it and the largest relative error."""
    temps_c, ohms = _checked(temps_c, ohms)
    if temps_c.size < 3 or np.ptp(temps_c) < 20 or np.any(ohms <= 0):
        raise ValueError("a resistor fit needs three or more positive values over 20 C or more")
    dt = temps_c - T0_C
    a2, a1, a0 = np.polyfit(dt, ohms, 2)
    resistor = Resistor(a0, a1 / a0, a2 / a0)
    worst = float(np.max(np.abs(resistor.value(temps_c) / ohms - 1)))
    return resistor, worst


def fit_mirror(currents, temps_c, ratios):
    """Mirror from I3 / I2 at several currents and temperatures; returns it and the largest error."""
    currents, temps_c, ratios = _checked(currents, temps_c, ratios)
    if currents.size < 4 or np.any(currents <= 0) or np.any(ratios <= 0):
        raise ValueError("a mirror fit needs four or more positive currents and ratios")
    basis = np.column_stack([np.ones_like(ratios), temps_c - T0_C, np.log(currents / 1e-6)])
    (g0, a, b), *_ = np.linalg.lstsq(basis, ratios, rcond=None)
    mirror = Mirror(g0, a / g0, b / g0)
    worst = float(np.max(np.abs(mirror.value(currents, temps_c) - ratios)))
    if not 0.8 < g0 < 1.2:
        raise ValueError(f"the mirror fit failed: G0 {g0:.4g}")
    return mirror, worst
