import cmath
import math
from dataclasses import dataclass

import numpy as np

F_LO = 138e9
F_IF = 2e9
F_RF = F_LO + F_IF
LOAD_OHM = 50.0
IF_SOURCE_OHM = 100.0  # differential, two 50 ohm sources


class ModelError(Exception):
    pass


# SWITCHED TRANSCONDUCTANCE

def rectangle_coefficient(g_max, alpha, n):
    """Fourier coefficient n of a rectangle of height g_max and duty cycle alpha (eq. 3.2, 3.3)."""
    if n == 0:
        return g_max * alpha
    return 2.0 * g_max * math.sin(n * math.pi * alpha) / (n * math.pi)


def fourier_coefficients(phase, gm, harmonics=1):
    """g0 and the complex g_n of a waveform sampled at LO phases spread evenly over one period.

    The waveform is g0 + sum over n of Re(g_n exp(j n phase)), so |g_n| is the cosine amplitude of
    equation 3.1 and the angle of g_n is the lead of harmonic n over cos(n phase).
    """
    phase = np.asarray(phase, dtype=float)
    gm = np.asarray(gm)
    if phase.shape != gm.shape or phase.size < 4 * (harmonics + 1):
        raise ModelError(f"{gm.size} gm samples cannot give {harmonics} harmonics")
    g0 = np.mean(gm)
    return g0, [2.0 * np.mean(gm * np.exp(-1j * n * phase)) for n in range(1, harmonics + 1)]


def fit_rectangle(g0, g1):
    """Duty cycle and height of the rectangle whose g0 and |g1| equal the waveform's.

    The half-peak duty cycle would overstate g1 by a dB or more at the swings of this mixer, so
    alpha solves g1/g0 = 2 sin(pi alpha)/(pi alpha) instead.
    """
    if not g0 > 0:
        raise ModelError(f"mean transconductance {g0:.4g} S is not positive")
    ratio = abs(g1) / g0
    if not 0 < ratio < 2:
        raise ModelError(f"g1/g0 = {ratio:.4g} lies outside what a rectangle can give (0 to 2)")
    low, high = 1e-9, 1.0
    for _ in range(200):
        alpha = 0.5 * (low + high)
        if 2.0 * math.sin(math.pi * alpha) / (math.pi * alpha) > ratio:
            low = alpha
        else:
            high = alpha
    alpha = 0.5 * (low + high)
    return alpha, g0 / alpha


@dataclass
class Stage:
    alpha: float  # duty cycle
    g_max: float  # siemens
    phase: float  # lead of the fundamental over cos(wt), radians of LO

    @classmethod
    def from_waveform(cls, phase, gm):
        g0, (g1,) = fourier_coefficients(phase, gm)
        alpha, g_max = fit_rectangle(float(np.real(g0)), g1)
        return cls(alpha, g_max, cmath.phase(g1))

    def g(self, n):
        value = rectangle_coefficient(self.g_max, self.alpha, n)
        return value * cmath.exp(1j * n * self.phase) if n else value


# CONVERSION

def output_current(ce, cb, v_if, carry=1.0):
    """Upper-sideband current at the CB collectors, by equation 3.5: (g02 g11 + g12 g01) v / (2 g02).

    The first term is the CE stage's product carried through the CB stage. carry is the CB
    stage's current gain at 140 GHz from the middle node, the factor r_pi2/(1 + j w C_pi2 r_pi2)
    of the equation, which the node's capacitance can lift above one near resonance. The second
    term is the CB stage's own product of the CE stage's IF current. Returns both terms.
    """
    ce_term = carry * cb.g(0) * ce.g(1) * v_if / (2.0 * cb.g(0))
    cb_term = cb.g(1) * ce.g(0) * v_if / (2.0 * cb.g(0))
    return ce_term, cb_term


def dbm(power_w):
    if not power_w > 0:
        raise ModelError(f"power {power_w:.4g} W is not positive")
    return 10.0 * math.log10(power_w / 1e-3)


def open_peak_for(if_dbm):
    """Open-circuit peak volts of the differential IF source for an available power."""
    return math.sqrt(8.0 * IF_SOURCE_OHM * 1e-3 * 10 ** (if_dbm / 10.0))


def rf_dbm(current, transimpedance):
    """Power into the 50 ohm RF load for a differential collector current at 140 GHz."""
    return dbm(abs(transimpedance * current) ** 2 / (2.0 * LOAD_OHM))


@dataclass
class Operating:
    """One IF level of a block run: both stages, the IF that drives them and the source level."""
    if_dbm: float
    ce: Stage
    cb: Stage
    v_if: complex  # differential IF at the CE bases, peak volts
    carry: complex = 1.0

    def currents(self):
        return output_current(self.ce, self.cb, self.v_if, self.carry)

    def rf_dbm(self, transimpedance):
        return rf_dbm(sum(self.currents()), transimpedance)

    def gain_db(self, transimpedance):
        return self.rf_dbm(transimpedance) - self.if_dbm

    def cb_share(self):
        """CB term over the whole upper-sideband current, projected on the sum."""
        ce_term, cb_term = self.currents()
        total = ce_term + cb_term
        return (cb_term * total.conjugate()).real / abs(total) ** 2

    def gm_phase_deg(self):
        """Angle by which the CB stage's gm fundamental leads the CE stage's, -180 to 180."""
        return math.degrees(cmath.phase(cmath.exp(1j * (self.cb.phase - self.ce.phase))))


# COMPRESSION

def interpolate_operating(levels, if_dbm):
    """Parameters at an IF level between block-run levels, each linear in dB of IF power."""
    levels = sorted(levels, key=lambda level: level.if_dbm)
    if not levels[0].if_dbm <= if_dbm <= levels[-1].if_dbm:
        raise ModelError(f"{if_dbm:.2f} dBm lies outside the block runs "
                         f"({levels[0].if_dbm:.1f} to {levels[-1].if_dbm:.1f} dBm)")
    upper = next(level for level in levels if level.if_dbm >= if_dbm)
    lower = levels[max(levels.index(upper) - 1, 0)]
    span = upper.if_dbm - lower.if_dbm
    w = (if_dbm - lower.if_dbm) / span if span else 0.0

    def turn(a, b):
        return w * cmath.phase(cmath.exp(1j * (b - a)))

    def phasor(a, b):
        return cmath.rect(abs(a) ** (1 - w) * abs(b) ** w, cmath.phase(a) + turn(cmath.phase(a), cmath.phase(b)))

    def stage(a, b):
        return Stage(a.alpha + w * (b.alpha - a.alpha), a.g_max ** (1 - w) * b.g_max ** w,
                     a.phase + turn(a.phase, b.phase))

    return Operating(if_dbm, stage(lower.ce, upper.ce), stage(lower.cb, upper.cb),
                     phasor(lower.v_if, upper.v_if), phasor(complex(lower.carry), complex(upper.carry)))


def compression_curve(levels, transimpedance, points=121):
    low = min(level.if_dbm for level in levels)
    high = max(level.if_dbm for level in levels)
    inputs = np.linspace(low, high, points)
    outputs = np.array([interpolate_operating(levels, p).rf_dbm(transimpedance) for p in inputs])
    return inputs, outputs


def p1db_from_points(inputs, outputs):
    """Output power where the gain has fallen 1 dB below its value at the lowest input."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    gain = outputs - inputs
    drop = gain[0] - gain
    beyond = np.nonzero(drop >= 1.0)[0]
    if beyond.size == 0:
        raise ModelError(f"gain falls only {np.max(drop):.2f} dB up to {inputs[-1]:.1f} dBm of IF")
    k = beyond[0]
    w = (1.0 - drop[k - 1]) / (drop[k] - drop[k - 1])
    return outputs[k - 1] + w * (outputs[k] - outputs[k - 1])


def output_p1db(levels, transimpedance):
    return p1db_from_points(*compression_curve(levels, transimpedance))


# LO LEAKAGE

# Random leak of the core's half-to-half mismatch, as the isolation (dB) that its rms alone would
# give, from the LO leak budget of the built design (make leak-budget, schematic, tt).
RANDOM_LEAK_DB = {"high": 44.7, "low": 46.5}


def isolation_samples(fixed_db, random_db, count=200000, seed=7):
    """Isolation of a population: the fixed leak plus a random leak of the given rms.

    The budget keeps each kind's rms but not its phase, so the random leak is taken as circular
    about the fixed one.
    """
    rng = np.random.default_rng(seed)
    fixed = 10 ** (-fixed_db / 20.0)
    sigma = 10 ** (-random_db / 20.0) / math.sqrt(2.0)
    leak = fixed + sigma * (rng.standard_normal(count) + 1j * rng.standard_normal(count))
    return -20.0 * np.log10(np.abs(leak))


def isolation_3sigma(fixed_db, random_db):
    samples = isolation_samples(fixed_db, random_db)
    return float(np.mean(samples) - 3.0 * np.std(samples))
