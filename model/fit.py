"""Least-squares fits of the device laws in model.vref to block runs."""

import numpy as np
from scipy.optimize import least_squares

from model.vref import Junction, Mirror, Multiplier, Resistor, T0_C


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


def fit_resistor(currents, temps_c, volts):
    """Resistor from the voltage across it at several currents and temperatures (linear)."""
    currents, temps_c, volts = _checked(currents, temps_c, volts)
    dt = temps_c - T0_C
    basis = np.column_stack([currents, currents * dt, currents * dt * dt])
    (r0, a, b), *_ = np.linalg.lstsq(basis, volts, rcond=None)
    if not r0 > 0:
        raise ValueError(f"the resistor fit failed: R0 {r0:.4g}")
    return Resistor(r0, a / r0, b / r0)


def fit_multiplier(currents, temps_c, volts, collectors, bases, unit, area_start):
    """R3 over the V_BE multiplier from the port's current and voltage and the voltages of Q3's
    collector and base; Q3 has unit's law and its own area. Returns the multiplier, R3 and the
    rms error of the port voltage.

    R3 comes from port less collector; Q3's area and Rb from I = J(V_B) + V_B/Rb; Ra and the
    base current's fraction from V_C - V_B = Ra (V_B/Rb + J g).
    """
    currents, temps_c, volts, collectors, bases = _checked(currents, temps_c, volts, collectors, bases)
    _enough(currents, temps_c)
    r3 = fit_resistor(currents, temps_c, volts - collectors)
    rb_start = float(np.mean(bases / (0.15 * currents)))

    def lower(p):
        rb = Resistor(p[1], p[2], p[3])
        return (unit.scaled(np.exp(p[0])).current(bases, temps_c) + bases / rb.value(temps_c)) / currents - 1
    found = least_squares(lower, [np.log(area_start), rb_start, -2.3e-3, 0.0],
                          x_scale=[0.1, rb_start * 0.01, 1e-4, 1e-6], method="lm")
    if not found.success or not found.x[1] > 0 or abs(found.x[0]) > 5:
        raise ValueError(f"the multiplier's lower half did not fit: {found.message}")
    q3, rb = unit.scaled(np.exp(found.x[0])), Resistor(*found.x[1:])

    emitted = q3.current(bases, temps_c)
    through_rb = bases / rb.value(temps_c)
    ra_start = float(np.mean((collectors - bases) / through_rb))

    def upper(p):
        ra = Resistor(p[0], p[1], p[2])
        fraction = p[3] * (1 + p[4] * (temps_c - T0_C))
        return ra.value(temps_c) * (through_rb + emitted * fraction) - (collectors - bases)
    found = least_squares(upper, [ra_start, -2.3e-3, 0.0, 0.0, 0.0],
                          x_scale=[ra_start * 0.01, 1e-4, 1e-6, 1e-3, 1e-3], method="lm")
    if not found.success or not found.x[0] > 0:
        raise ValueError(f"the multiplier's upper half did not fit: {found.message}")
    multiplier = Multiplier(q3, Resistor(*found.x[:3]), rb, base=float(found.x[3]), base_tc=float(found.x[4]))
    if not 1.0 < 1 + multiplier.ratio() < 1.5 or not 0 <= multiplier.base < 0.2:
        raise ValueError(f"the multiplier fit failed: k {1 + multiplier.ratio():.4g}, base fraction {multiplier.base:.4g}")
    error = currents * r3.value(temps_c) + multiplier.voltage(currents, temps_c) - volts
    return multiplier, r3, float(np.sqrt(np.mean(error ** 2)))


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
