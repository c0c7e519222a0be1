"""V_REF(T) = V_M3 + k3 (R3/R2) (dV_BE + V_OS,res), V_M3 ~ (1 + Ra/Rb) V_BE3, from the fitted laws of the core's devices."""

from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_C = 27.0
BITS = 6
MID = 1 << (BITS - 1)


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

    def scaled(self, area):
        """The same junction with its area multiplied by area."""
        return replace(self, log_is0=self.log_is0 + np.log(area), log_ise0=self.log_ise0 + np.log(area))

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

    def current(self, vbe, temp_c):
        return sum(self.parts(np.asarray(vbe, dtype=float), temp_c))

    def voltage(self, current, temp_c):
        """The diode's voltage at a current: V_BE (a multiplier with Ra = 0)."""
        return self.vbe(current, temp_c)

    def resistance(self, current, temp_c):
        """Small-signal resistance dV_BE/dI at a current."""
        ideal, other = self.parts(self.vbe(current, temp_c), temp_c)
        vt = thermal_voltage(temp_c)
        return 1 / (ideal / (self.n * vt) + other / (self.n_e * vt))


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
class Multiplier:
    """Q3 with Ra from its collector to its base and Rb from its base to ground (a V_BE multiplier).

    Q3's emitter current is the junction's law J(V_BE), its base current J g(T), g = 1/(beta + 1).
    The port current I is J(V_BE) + V_BE/Rb, and the port voltage is
    V = V_BE + Ra (V_BE/Rb + J g), near (1 + Ra/Rb) V_BE.
    """
    q3: Junction
    ra: Resistor
    rb: Resistor
    base: float = 0.0       # g at T0
    base_tc: float = 0.0    # g's relative change a kelvin

    def ratio(self):
        return self.ra.r0 / self.rb.r0

    def fraction(self, temp_c):
        return self.base * (1 + self.base_tc * (np.asarray(temp_c, dtype=float) - T0_C))

    def vbe(self, current, temp_c):
        """Q3's V_BE at a port current, by bisection on each point."""
        current, temp_c = np.broadcast_arrays(np.asarray(current, dtype=float), np.asarray(temp_c, dtype=float))
        out = []
        for i, t in zip(current.ravel(), temp_c.ravel()):
            rb = self.rb.value(t)

            def excess(v):
                return self.q3.current(v, t) + v / rb - i
            high = float(self.q3.vbe(i, t))
            if not (i > 0 and excess(0.0) < 0 < excess(high + 1e-3)):
                raise ValueError(f"no V_BE of the multiplier at {i:g} A and {t:g} C")
            out.append(brentq(excess, 0.0, high + 1e-3, xtol=1e-15, rtol=1e-13))
        return np.array(out).reshape(current.shape)

    def voltage(self, current, temp_c):
        vbe = self.vbe(current, temp_c)
        base = self.q3.current(vbe, temp_c) * self.fraction(temp_c)
        return vbe + self.ra.value(temp_c) * (vbe / self.rb.value(temp_c) + base)

    def current(self, volts, temp_c):
        """The port current at a port voltage, by bisection on each point."""
        volts, temp_c = np.broadcast_arrays(np.asarray(volts, dtype=float), np.asarray(temp_c, dtype=float))
        out = []
        for v, t in zip(volts.ravel(), temp_c.ravel()):
            def excess(log_i):
                return float(self.voltage(np.exp(log_i), t)) - v
            out.append(np.exp(brentq(excess, np.log(1e-11), np.log(1e-3), xtol=1e-13)))
        return np.array(out).reshape(volts.shape)

    def resistance(self, current, temp_c, step=1e-3):
        """Small-signal resistance dV/dI at a current, by a central difference."""
        current = np.asarray(current, dtype=float)
        up, down = self.voltage(current * (1 + step), temp_c), self.voltage(current * (1 - step), temp_c)
        return (up - down) / (2 * step * current)


def string_current(junction, resistor, volts, temp_c):
    """The current of a resistor over a junction (or a multiplier) at volts across both, by bisection on each point."""
    volts, temp_c = np.broadcast_arrays(np.asarray(volts, dtype=float), np.asarray(temp_c, dtype=float))
    out = []
    for v, t in zip(volts.ravel(), temp_c.ravel()):
        def excess(current):
            return current * resistor.value(t) + junction.voltage(current, t) - v
        low, high = 1e-12, v / resistor.value(t)
        if not (high > low and excess(low) < 0 < excess(high)):
            raise ValueError(f"no string current at {v:g} V and {t:g} C")
        out.append(brentq(excess, low, high, xtol=1e-18, rtol=1e-12))
    return np.array(out).reshape(volts.shape)


@dataclass
class Mirror:
    """A current ratio of the PMOS mirror against R2's branch: G0 (1 + TC1 dT + K ln(I2 / 1 uA))."""
    g0: float = 1.0
    tc1: float = 0.0
    k: float = 0.0

    def value(self, current, temp_c):
        dt = np.asarray(temp_c, dtype=float) - T0_C
        return self.g0 * (1 + self.tc1 * dt + self.k * np.log(np.asarray(current, dtype=float) / 1e-6))


@dataclass
class Trim:
    """The amplifier's input-referred offset v2 - v1 against its code, as the DAC adds it up.

    offset(c) = d32 + sum over the bits of (b_k(c) - b_k(32)) w_k, with cal = 0. During
    calibration the half-LSB unit lowers every trial by half (the code's step less half).
    Each field is one number or one value a temperature of temps_c.
    """
    d32: object
    weights: tuple
    half: object
    temps_c: object = None

    def _at(self, values, temp_c):
        if self.temps_c is None:
            return float(values)
        return float(np.interp(temp_c, self.temps_c, values))

    def offset(self, code, temp_c=T0_C):
        if not 0 <= code < 1 << BITS:
            raise ValueError(f"code {code} is outside 0 to {(1 << BITS) - 1}")
        total = self._at(self.d32, temp_c)
        for k, weight in enumerate(self.weights):
            total += (((code >> k) & 1) - ((MID >> k) & 1)) * self._at(weight, temp_c)
        return total

    def lsb(self, temp_c=T0_C):
        return self._at(self.weights[0], temp_c)

    def search(self, temp_c=T0_C):
        """The SAR's code and the residual offset it leaves (cal = 0).

        MSB first, each trial bit is cleared when the offset at the trial code, less the
        half-LSB unit's share, is still positive: the comparator sees the output rise.
        """
        code = 0
        half = self._at(self.half, temp_c)
        for k in range(BITS - 1, -1, -1):
            trial = code | (1 << k)
            if not self.offset(trial, temp_c) - half > 0:
                code = trial
        return code, self.offset(code, temp_c)


@dataclass
class Core:
    """The loop holds v2 - v1 at the residual offset V_OS,res, so R2's branch carries I2 with
    I2 R2 = V_BE1(k1 I2) - V_BE2(I2) + V_OS,res, and P3 gives k3 I2 into R3 over the multiplier
    m3 (a Multiplier, or a Junction for a plain diode). vos is one value or a function of temperature.
    """
    q1: Junction
    q2: Junction
    m3: object
    r2: Resistor
    r3: Resistor
    k1: Mirror = field(default_factory=Mirror)
    k3: Mirror = field(default_factory=Mirror)
    vos: object = 0.0

    def residual(self, temp_c):
        return float(self.vos(temp_c)) if callable(self.vos) else float(self.vos)

    def dvbe(self, current, temp_c):
        """V_BE1 - V_BE2 at equal branch currents."""
        return self.q1.vbe(current, temp_c) - self.q2.vbe(current, temp_c)

    def branch_current(self, temp_c):
        """I2 at one temperature: the root of the branch equation."""
        vos = self.residual(temp_c)

        def balance(current):
            k1 = self.k1.value(current, temp_c)
            return current * self.r2.value(temp_c) - self.q1.vbe(k1 * current, temp_c) + self.q2.vbe(current, temp_c) - vos
        low, high = 1e-9, 1e-4
        if balance(low) >= 0 or balance(high) <= 0:
            raise ValueError(f"no branch current between {low:g} and {high:g} A at {temp_c:g} C")
        return brentq(balance, low, high, xtol=1e-16, rtol=1e-12)

    def levels(self, temp_c):
        """I2, v1 and V_REF at one temperature."""
        current = self.branch_current(temp_c)
        k1, k3 = self.k1.value(current, temp_c), self.k3.value(current, temp_c)
        v1 = float(self.q1.vbe(k1 * current, temp_c))
        vref = float(self.m3.voltage(k3 * current, temp_c) + k3 * current * self.r3.value(temp_c))
        return current, v1, vref

    def vref(self, temp_c):
        return np.array([self.levels(t)[2] for t in np.atleast_1d(np.asarray(temp_c, dtype=float))])

    def dvref_dvos(self, temp_c):
        """Gain from v2 - v1 to V_REF: k3 (R3 + r_m3) / (R2 + r_e2 - k1 r_e1)."""
        current = self.branch_current(temp_c)
        k1, k3 = self.k1.value(current, temp_c), self.k3.value(current, temp_c)
        re1 = self.q1.resistance(k1 * current, temp_c)
        re2 = self.q2.resistance(current, temp_c)
        re3 = self.m3.resistance(k3 * current, temp_c)
        return k3 * (self.r3.value(temp_c) + re3) / (self.r2.value(temp_c) + re2 - k1 * re1)

    def ptat_ratio(self, temp_c=T0_C):
        """dV_BE at equal branch currents over kT/q ln 8, at the running current."""
        return float(self.dvbe(self.branch_current(temp_c), temp_c) / ptat(temp_c, 8))


def worst_difference(predicted, simulated):
    """Largest |predicted - simulated| of two curves on one grid, and its index."""
    predicted, simulated = np.asarray(predicted, dtype=float), np.asarray(simulated, dtype=float)
    if predicted.shape != simulated.shape or predicted.size == 0 \
            or not np.all(np.isfinite(predicted)) or not np.all(np.isfinite(simulated)):
        raise ValueError("two curves of one length and finite values are needed")
    gap = np.abs(predicted - simulated)
    return float(gap.max()), int(gap.argmax())
