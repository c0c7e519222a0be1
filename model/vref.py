"""V_REF(T) = V_BE3(T) + G3 (R3/R2)(T) (dV_BE(T) + V_OS,res), from the fitted laws of the core's devices."""

from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_C = 27.0


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def ptat(temp_c, density_ratio, n=1.0):
    """dV_BE of two junctions alike but for their current density: n V_T ln(ratio)."""
    return n * thermal_voltage(temp_c) * np.log(density_ratio)


def saturation_current(log_is0, n, eg, xti, temp_c):
    t_ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (T0_C + KELVIN)
    vt = thermal_voltage(temp_c)
    return np.exp(log_is0 + xti / n * np.log(t_ratio) - eg * (1 - t_ratio) / (n * vt))


@dataclass
class Junction:
    """The diode-connected HBTs of one branch, all units in parallel.

    I = I_S(T) exp(V_BE / (n V_T)) + I_SE(T) exp(V_BE / (n_E V_T)), with
    I_S(T) = I_S0 (T/T0)^(XTI/n) exp(-E_g (1 - T/T0) / (n V_T)) and I_SE(T) alike (n_E, E_gE).
    The first part alone gives V_BE = n V_T ln(I / I_S0) - XTI V_T ln(T/T0) + E_g (1 - T/T0).
    We need the second part because the kit's npn13G2 bends away from one exponential by up to
    0.3 mV between 0.4 and 2.4 uA, which R3/R2 would multiply by 7.5.
    """
    log_is0: float      # ln(I_S / 1 A) at T0
    n: float
    eg: float           # V
    xti: float
    log_ise0: float = -np.inf
    n_e: float = 1.0
    eg_e: float = 1.0

    def parts(self, vbe, temp_c):
        """The ideal and non-ideal currents at V_BE."""
        vt = thermal_voltage(temp_c)
        ideal = saturation_current(self.log_is0, self.n, self.eg, self.xti, temp_c)
        other = saturation_current(self.log_ise0, self.n_e, self.eg_e, self.xti, temp_c)
        return ideal * np.exp(vbe / (self.n * vt)), other * np.exp(vbe / (self.n_e * vt))

    def vbe(self, current, temp_c):
        """V_BE at a current, by Newton's method on ln I from the ideal part's answer."""
        current, temp_c = np.broadcast_arrays(np.asarray(current, dtype=float), np.asarray(temp_c, dtype=float))
        if np.any(current <= 0):
            raise ValueError("a junction's current must be positive")
        vt = thermal_voltage(temp_c)
        v = self.n * vt * np.log(current / saturation_current(self.log_is0, self.n, self.eg, self.xti, temp_c))
        for _ in range(50):
            ideal, other = self.parts(v, temp_c)
            step = np.log((ideal + other) / current)
            v = v - step * (ideal + other) / (ideal / (self.n * vt) + other / (self.n_e * vt))
            if np.all(np.abs(step) < 1e-12):
                return v
        raise ValueError("V_BE did not converge")


@dataclass
class Resistor:
    """A string of rhigh units: R0 (1 + TC1 dT + TC2 dT^2), dT from 27 C."""
    r0: float
    tc1: float
    tc2: float

    def value(self, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T0_C
        return self.r0 * (1 + self.tc1 * dt + self.tc2 * dt * dt)


@dataclass
class Mirror:
    """G3 = I3 / I2 of the PMOS mirror: G0 (1 + TC1 dT + K ln(I / 1 uA)), dT from 27 C."""
    g0: float = 1.0
    tc1: float = 0.0
    k: float = 0.0

    def value(self, current, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T0_C
        return self.g0 * (1 + self.tc1 * dt + self.k * np.log(np.asarray(current, dtype=float) / 1e-6))


@dataclass
class Core:
    """The loop holds v1 - v2 at the residual offset, so R2 carries I = (dV_BE(I) + V_OS,res) / R2
    with V_OS,res = v2 - v1, and P3 mirrors G3 I into R3 and Q3. G3 sits a little below 1
    because P3's drain is at V_REF, not near V_BE.
    """
    q1: Junction
    q2: Junction
    q3: Junction
    r2: Resistor
    r3: Resistor
    g3: Mirror = field(default_factory=Mirror)
    vos: float = 0.0    # V_OS,res = v2 - v1, V

    def dvbe(self, current, temp_c):
        return self.q1.vbe(current, temp_c) - self.q2.vbe(current, temp_c)

    def branch_current(self, temp_c):
        """I of R2 at one temperature: the root of I R2 = dV_BE(I) + V_OS,res."""
        def balance(current):
            return current * self.r2.value(temp_c) - self.dvbe(current, temp_c) - self.vos
        low, high = 1e-10, 1e-3
        if balance(low) >= 0 or balance(high) <= 0:
            raise ValueError(f"no branch current between {low:g} and {high:g} A at {temp_c:g} C")
        return brentq(balance, low, high, xtol=1e-16, rtol=1e-12)

    def vref(self, temp_c):
        out = []
        for t in np.atleast_1d(np.asarray(temp_c, dtype=float)):
            current = self.branch_current(t)
            g3 = self.g3.value(current, t)
            ratio = self.r3.value(t) / self.r2.value(t)
            out.append(self.q3.vbe(g3 * current, t) + g3 * ratio * (self.dvbe(current, t) + self.vos))
        return np.array(out)


def trim(offset, lsb, bits=6):
    """The SAR's code and residual for an input-referred offset.

    The DAC's half-LSB unit during calibration turns the search's truncation into rounding,
    so the residual offset - (code - mid) LSB lies within half an LSB until the code saturates.
    """
    if not lsb > 0:
        raise ValueError(f"the LSB must be positive, not {lsb!r}")
    mid = 1 << (bits - 1)
    code = int(np.clip(np.floor(offset / lsb + 0.5) + mid, 0, (1 << bits) - 1))
    return code, offset - (code - mid) * lsb


def worst_difference(predicted, simulated):
    """Largest |predicted - simulated| of two curves on one grid, and its index."""
    predicted, simulated = np.asarray(predicted, dtype=float), np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape or predicted.size == 0 \
            or not np.all(np.isfinite(predicted)) or not np.all(np.isfinite(simulated)):
        raise ValueError("two curves of one length and finite values are needed")
    gap = np.abs(predicted - simulated)
    return float(gap.max()), int(gap.argmax())
