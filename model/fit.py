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


def _enough(currents, temps_c):
    if currents.size < 8 or np.unique(currents.round(15)).size < 2 or np.ptp(temps_c) < 20:
        raise ValueError("a junction fit needs two or more currents over 20 C or more")
    if np.any(currents <= 0):
        raise ValueError("a junction fit needs positive currents")


def _guarded(error, size):
    """error, or a flat 1 V miss where a trial junction's V_BE does not converge, so that the
    search steps back from it."""
    def guarded(p):
        try:
            return error(p)
        except ValueError:
            return np.full(size, 1.0)
    return guarded


def _plausible(result, junction):
    if not result.success or not 0.9 < junction.n < 1.3 or not 0.5 < junction.eg < 1.6 or not 0.5 < junction.n_e < 4:
        raise ValueError(f"the junction fit failed: {result.message} (n {junction.n:.4g}, E_g {junction.eg:.4g} V)")


def fit_junction(currents, temps_c, vbes):
    """Junction from V_BE at several currents and temperatures; returns it and the rms error."""
    currents, temps_c, vbes = _checked(currents, temps_c, vbes)
    _enough(currents, temps_c)

    def error(p):
        return Junction(*p).vbe(currents, temps_c) - vbes

    # start from the ideal part alone, then add the non-ideal part a decade or two below it
    ideal = least_squares(_guarded(error, vbes.size), [np.log(1e-17), 1.0, 1.1, 3.0],
                          x_scale=[1.0, 0.01, 0.01, 0.5], method="lm")
    start = list(ideal.x) + [ideal.x[0] - 3.0, 1.1, ideal.x[2]]
    result = least_squares(_guarded(error, vbes.size), start, x_scale=[1.0, 0.01, 0.01, 0.5, 1.0, 0.05, 0.05], method="lm")
    junction = Junction(*result.x)
    _plausible(result, junction)
    return junction, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_string(currents, temps_c, volts, start, r_start):
    """Resistor over its own junction, V = I R(T) + V_BE(I, T); returns both and the rms error."""
    currents, temps_c, volts = _checked(currents, temps_c, volts)
    _enough(currents, temps_c)

    def error(p):
        return currents * Resistor(*p[7:]).value(temps_c) + Junction(*p[:7]).vbe(currents, temps_c) - volts

    first = [start.log_is0, start.n, start.eg, start.xti, start.log_ise0, start.n_e, start.eg_e, r_start, -2.3e-3, 0.0]
    scale = [1.0, 0.01, 0.01, 0.5, 1.0, 0.05, 0.05, r_start * 0.01, 1e-4, 1e-6]
    result = least_squares(_guarded(error, volts.size), first, x_scale=scale, method="lm")
    junction, resistor = Junction(*result.x[:7]), Resistor(*result.x[7:])
    _plausible(result, junction)
    if not resistor.r0 > 0:
        raise ValueError(f"the string fit failed: R0 {resistor.r0:.4g}")
    return junction, resistor, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_alike(currents, temps_c, volts, unit, area_start, r_start):
    """Resistor over a junction of unit's law but its own area; returns the junction, the
    resistor and the rms error. For a string whose resistor carries most of its voltage."""
    currents, temps_c, volts = _checked(currents, temps_c, volts)
    _enough(currents, temps_c)

    def error(p):
        return currents * Resistor(*p[1:]).value(temps_c) + unit.scaled(np.exp(p[0])).vbe(currents, temps_c) - volts

    result = least_squares(_guarded(error, volts.size), [np.log(area_start), r_start, -2.3e-3, 0.0],
                           x_scale=[0.1, r_start * 0.01, 1e-4, 1e-6], method="lm")
    if not result.success or not result.x[1] > 0 or abs(result.x[0]) > 5:
        raise ValueError(f"the string fit failed: {result.message}")
    return unit.scaled(np.exp(result.x[0])), Resistor(*result.x[1:]), float(np.sqrt(np.mean(result.fun ** 2)))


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
