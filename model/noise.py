"""V_REF's output noise from the core's and the amplifier's block noise, through the core's small-signal equations."""

from dataclasses import dataclass

import numpy as np


def spectrum_at(freqs, density, f0):
    """A density at f0, interpolated in log-log."""
    freqs, density = np.asarray(freqs, dtype=float), np.asarray(density, dtype=float)
    if not freqs[0] <= f0 <= freqs[-1] or np.any(density <= 0):
        raise ValueError(f"{f0:g} Hz is outside the spectrum, or a density is not positive")
    return float(np.exp(np.interp(np.log(f0), np.log(freqs), np.log(density))))


def integrated(freqs, density, start, stop):
    """rms noise from start to stop, trapezoids on the density squared."""
    freqs, density = np.asarray(freqs, dtype=float), np.asarray(density, dtype=float)
    if freqs.size < 2 or freqs[0] > start * 1.0001 or freqs[-1] < stop * 0.9999:
        raise ValueError(f"the spectrum does not cover {start:g} to {stop:g} Hz")
    inside = (freqs >= start * 0.9999) & (freqs <= stop * 1.0001)
    power = density[inside] ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freqs[inside]))))


@dataclass
class Noise:
    """Densities (V or A per rtHz) on one frequency grid, uncorrelated, and the core's gains.

    With the loop holding v2 - v1 at the amplifier's input noise e_a, R2's branch moves by
    x = (e_a - e2 + e1 - (R2 + r_e2) n2 + r_e1 n1) / R_d, R_d = R2 + r_e2 - k1 r_e1, and
    V_REF = e3 + Z3 (k3 x + n3). e1, e2, e3 are the strings' own noise at their currents, n1..n3
    the mirror's noise in each branch less the part common to all three, which the loop takes
    out, and Z3 the impedance at vref with the load. Above the loop's crossover (about 70 kHz)
    the loop no longer holds v2 - v1, which this leaves out.
    """
    freqs: np.ndarray
    ota: np.ndarray
    e1: np.ndarray
    e2: np.ndarray
    e3: np.ndarray
    n1: np.ndarray
    n2: np.ndarray
    n3: np.ndarray
    z3: np.ndarray
    rd: float
    r2e: float          # R2 + r_e2
    re1: float
    k3: float

    @classmethod
    def of(cls, core, temp_c, ota, terms, z3):
        """From the block spectra: ota = (f, e_a); terms s1, s2, s3 (strings) and d12, d32, d31
        (differences of the mirror's port currents, 1 V a uA); z3 = (f, |Z3|)."""
        freqs = np.asarray(ota[0], dtype=float)
        spectra = {"ota": ota, "z3": z3, **terms}
        for name, (f, values) in spectra.items():
            if np.asarray(f).shape != freqs.shape or not np.allclose(f, freqs, rtol=1e-6):
                raise ValueError(f"the {name} spectrum is not on the amplifier's frequency grid")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"the {name} spectrum is not finite")
        current = core.branch_current(temp_c)
        k1, k3 = core.k1.value(current, temp_c), core.k3.value(current, temp_c)
        re1 = float(core.q1.resistance(k1 * current, temp_c))
        r2e = float(core.r2.value(temp_c) + core.q2.resistance(current, temp_c))
        e1, e2, e3, z = (np.asarray(spectra[name][1], dtype=float) for name in ("s1", "s2", "s3", "z3"))

        # The held ports also carry each string's own noise, e over its impedance: take it out.
        d12, d32, d31 = (np.asarray(terms[name][1]) ** 2 * 1e-12 for name in ("d12", "d32", "d31"))
        n1 = np.sqrt(np.clip((d12 + d31 - d32) / 2 - (e1 / re1) ** 2, 0, None))
        n2 = np.sqrt(np.clip((d12 + d32 - d31) / 2 - (e2 / r2e) ** 2, 0, None))
        n3 = np.sqrt(np.clip((d32 + d31 - d12) / 2 - (e3 / z) ** 2, 0, None))
        return cls(freqs, np.asarray(ota[1]), e1, e2, e3, n1, n2, n3, z, r2e - k1 * re1, r2e, re1, float(k3))

    def parts(self):
        """Each term's share of V_REF's density squared."""
        loop = (self.z3 * self.k3 / self.rd) ** 2
        return {
            "ota": loop * self.ota ** 2,
            "q1": loop * self.e1 ** 2,
            "r2q2": loop * self.e2 ** 2,
            "mirror": loop * ((self.r2e * self.n2) ** 2 + (self.re1 * self.n1) ** 2) + (self.z3 * self.n3) ** 2,
            "r3q3": self.e3 ** 2,
        }

    def spectrum(self):
        return np.sqrt(sum(self.parts().values()))

    def density(self, f0):
        return spectrum_at(self.freqs, self.spectrum(), f0)

    def integrated(self, start, stop):
        return integrated(self.freqs, self.spectrum(), start, stop)

    def shares(self, f0):
        """Each term's density at f0."""
        return {name: spectrum_at(self.freqs, np.sqrt(part) + 1e-30, f0) for name, part in self.parts().items()}
