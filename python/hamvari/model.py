# ----------------------------------------------------------------------
# model.py  behavioural model of the Hamvari gain path
# ----------------------------------------------------------------------
"""Gain law, control DAC, trim, input loop, distortion and noise.

Every parameter is read from block runs of the transistors at the
corner in question: the control path (reference, buffer, DAC bias chain
and unit array) at a few codes, and the core (quad and cascodes with the
TIA source and the slicer load) with VC swept through the real cascodes.
Nothing here is a constant typed in from an earlier run.  What each
class fits and what it computes is said in its docstring.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import line, response, trim

DB_PER_NEPER = 20.0 / math.log(10.0)
CODES        = tuple(range(32))
CODE_MID     = 16


class ModelError(ValueError):
    """A block result is missing, garbled or outside the model's reach."""


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}")
    if not math.isfinite(number):
        raise ModelError(f"{name} is not finite: {value!r}")
    return number


def _field(results, name):
    if name not in results:
        raise ModelError(f"block results have no {name}")
    return _finite(name, results[name])


def _table(results, name, length=None):
    if name not in results:
        raise ModelError(f"block results have no {name}")
    try:
        values = np.asarray(results[name], dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers")
    if values.ndim != 1 or values.size < 2 or not np.isfinite(values).all():
        raise ModelError(f"{name} must be a list of finite numbers")
    if length is not None and values.size != length:
        raise ModelError(f"{name} has {values.size} values, {length} expected")
    return values


# ----------------------------------------------------------------------
# Control DAC
# ----------------------------------------------------------------------

# (code, TS, TC) points at which the control path is solved
DAC_POINTS = [(code, ts, 8) for ts in (0, 8, 15) for code in (0, 16, 31)] \
    + [(16, 8, 0), (16, 8, 15)]


def dac_key(code, ts, tc):
    return f"vc_{code}_{ts}_{tc}"


@dataclass(frozen=True)
class Dac:
    """Binary control law of the DAC.

        VC  = u + VC16 + s (TS - 8) + t (TC - 8),  u = (k - 16) Iu R (1 + g (TS - 8))
        VCM = VCM16 + m1 u + m2 u^2 + c (TC - 8)

    Iu R is the unit current into one resistor of the pair, g the slope
    trim's relative step, VC16 the code-16 skew with the part's own
    offset, s the skew's pull by the slope trim and t the centre-trim
    step.  VCM is the common mode of the cascode gates, on which both
    drains ride.  It differs from VMID by the net current into the
    resistor pair, a millivolt or so at code 16, and it sags with the code
    part u of VC, because the units and sinks steered to the higher and
    the lower end of the pair no longer sum to zero.  All
    are fitted to the control path solved at codes 0, 16 and 31 with TS
    at 0, 8 and 15, and at code 16 with TC at 0 and 15.  Any other code
    is computed from them, so a DAC that departs from its binary law
    shows as a distance from the transistors.
    """

    iur:         float
    ts_gain:     float
    vc16:        float
    vc16_per_ts: float
    vc_per_tc:   float
    vcm16:       float
    vcm_per_v:   float
    vcm_per_v2:  float
    vcm_per_tc:  float

    @classmethod
    def fit(cls, results):
        vc = {point: _field(results, dac_key(*point)) for point in DAC_POINTS}
        vcm = {point: _field(results, "vcm" + dac_key(*point)[2:]) for point in DAC_POINTS}
        ts_codes = np.array([0.0, 8.0, 15.0])
        iur = np.array([(vc[(31, ts, 8)] - vc[(0, ts, 8)]) / 31 for ts in (0, 8, 15)])
        centre = np.array([vc[(16, ts, 8)] for ts in (0, 8, 15)])
        if iur[1] <= 0:
            raise ModelError(f"VC does not rise from code 0 to 31 (Iu R {iur[1]:.3g} V)")
        iur_slope, iur_at8 = np.polyfit(ts_codes - 8, iur, 1)
        centre_slope, centre_at8 = np.polyfit(ts_codes - 8, centre, 1)
        ts_gain = iur_slope / iur_at8

        grid = [(code, ts) for ts in (0, 8, 15) for code in (0, 16, 31)]
        code_part = np.array([(code - CODE_MID) * iur_at8 * (1 + ts_gain * (ts - 8))
                              for code, ts in grid])
        sag = np.array([vcm[(code, ts, 8)] for code, ts in grid])
        vcm_per_v2, vcm_per_v, vcm16 = np.polyfit(code_part, sag, 2)
        return cls(iur=float(iur_at8), ts_gain=float(ts_gain),
                   vc16=float(centre_at8), vc16_per_ts=float(centre_slope),
                   vc_per_tc=(vc[(16, 8, 15)] - vc[(16, 8, 0)]) / 15,
                   vcm16=float(vcm16), vcm_per_v=float(vcm_per_v),
                   vcm_per_v2=float(vcm_per_v2),
                   vcm_per_tc=(vcm[(16, 8, 15)] - vcm[(16, 8, 0)]) / 15)

    def code_part(self, code, ts):
        return (code - CODE_MID) * self.iur * (1 + self.ts_gain * (ts - 8))

    def vc(self, code, ts, tc):
        return (self.code_part(code, ts) + self.vc16 + self.vc16_per_ts * (ts - 8)
                + self.vc_per_tc * (tc - 8))

    def vcm(self, code, ts, tc):
        part = self.code_part(code, ts)
        return (self.vcm16 + self.vcm_per_v * part + self.vcm_per_v2 * part ** 2
                + self.vcm_per_tc * (tc - 8))


# ----------------------------------------------------------------------
# Gain law of the core
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Core:
    """Current gain of the core at 1 MHz against VC and VCM, in dB.

        G = D exp(2 alpha(VC) VC)
        G_dB(VC, VCM) = 20 log10 G + (VCM - VCM0) dG_dB/dVCM(VC)

    D is the source division, the gain at VC = 0.  alpha is the DIBL
    coefficient of the law, ln M / 2 VC, which carries the cascodes'
    source gain and MC2's VGS growth.  It varies with VC, and that
    variation is the law's bow.  Both are computed from the gain swept
    through the real cascodes about VCM0, the gates' common mode that the
    control path gives at code 16 at the same corner, and alpha is
    interpolated linearly between the sweep points.  A second sweep with
    VCM lowered by a few millivolts gives the gain's slope against VCM,
    which moves both drains and so alpha.
    """

    sweep_vc: np.ndarray = field(repr=False)
    sweep_db: np.ndarray = field(repr=False)
    vcm0:     float = 0.0
    vcm_step: float = 0.0
    lower_db: np.ndarray = field(repr=False, default=None)

    @classmethod
    def fit(cls, results):
        vc = _table(results, "sweep_vc")
        gain = _table(results, "sweep_db", vc.size)
        lower = _table(results, "sweep_lower_db", vc.size)
        vcm0 = _field(results, "sweep_vcm")
        step = _field(results, "sweep_vcm_step")
        if vc.size < 5 or np.any(np.diff(vc) <= 0):
            raise ModelError("the VC sweep must rise, with at least 5 points")
        if not vc[0] < 0 < vc[-1]:
            raise ModelError("the VC sweep must span both signs of VC")
        if step <= 0:
            raise ModelError("the VCM step must be positive")
        return cls(vc, gain, vcm0, step, lower)

    @property
    def division_db(self):
        return float(np.interp(0.0, self.sweep_vc, self.sweep_db))

    def _alpha_table(self):
        ln_m = (self.sweep_db - self.division_db) / DB_PER_NEPER
        alpha = np.empty_like(ln_m)
        away = np.abs(self.sweep_vc) > 1e-9
        alpha[away] = ln_m[away] / (2 * self.sweep_vc[away])
        if not away.all():
            # at VC = 0, the slope of ln M
            at = int(np.nonzero(~away)[0][0])
            low, high = max(at - 1, 0), min(at + 1, ln_m.size - 1)
            alpha[at] = (ln_m[high] - ln_m[low]) / (2 * (self.sweep_vc[high] - self.sweep_vc[low]))
        return alpha

    def _inside(self, vc):
        vc = np.asarray(vc, dtype=float)
        if np.any(vc < self.sweep_vc[0]) or np.any(vc > self.sweep_vc[-1]):
            raise ModelError(f"VC outside the swept {self.sweep_vc[0]:.3f} to "
                             f"{self.sweep_vc[-1]:.3f} V")
        return vc

    def alpha(self, vc):
        """DIBL coefficient of the law (1/V) at VC and VCM0."""
        return np.interp(self._inside(vc), self.sweep_vc, self._alpha_table())

    def gain_db(self, vc, vcm=None):
        vc = self._inside(vc)
        gain = self.division_db + DB_PER_NEPER * 2 * self.alpha(vc) * vc
        if vcm is not None:
            slope = (self.sweep_db - self.lower_db) / self.vcm_step
            gain = gain + (vcm - self.vcm0) * np.interp(vc, self.sweep_vc, slope)
        return gain


# ----------------------------------------------------------------------
# Gain of the macro at every code
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Law:
    """The DAC driving the core: gain in dB at each code and trim."""

    dac:  Dac
    core: Core

    def gains(self, ts, tc, codes=CODES):
        codes = np.asarray(codes, dtype=float)
        table = self.core.gain_db(self.dac.vc(codes, ts, tc), self.dac.vcm(codes, ts, tc))
        return [float(value) for value in table]

    def figures(self, ts, tc):
        """Range, law error and code-16 gain, in dB."""
        table = self.gains(ts, tc)
        return (line.gain_range(CODES, table), line.law_error(CODES, table),
                table[CODE_MID])


def model_trim(law):
    """The production procedure on the model at the trim point."""
    def measure(ts, tc):
        low, high = law.gains(ts, tc, codes=(0, 31))
        return low, high
    return trim.procedure(measure)


def gain_error(model_db, transistor_db):
    """Largest distance in dB between two gain tables over the same codes."""
    model_db = np.asarray(model_db, dtype=float)
    transistor_db = np.asarray(transistor_db, dtype=float)
    if model_db.ndim != 1 or model_db.shape != transistor_db.shape or model_db.size == 0:
        raise ModelError("the two gain tables must be equal, non-empty lists")
    if not (np.isfinite(model_db).all() and np.isfinite(transistor_db).all()):
        raise ModelError("a gain table holds a value that is not finite")
    return float(np.max(np.abs(model_db - transistor_db)))


# ----------------------------------------------------------------------
# Input loop and bandwidth
# ----------------------------------------------------------------------

# nodes of the small-signal model, the first the TIA's and the last the load's
LOOP_NODES = ("IN", "G", "D1C", "D2C", "OUT")


@dataclass(frozen=True)
class InputLoop:
    """Current gain against frequency from the nodal admittances of the
    core at the operating point of code 31.

        (G + sC) v = e_IN i_in,    i_out = -y_load v_OUT,    H = i_out / i_in

    G and C are the real part and the imaginary part over omega of the
    admittance matrix of IN, G, D1, D2 and OUT, with the TIA's 20 kOhm
    and 50 fF on IN and the slicer load on OUT.  Column j is the AC
    current into every node, each held at its operating point by a
    source, while node j alone is driven; the entries are computed from
    one frequency, and G and C are taken as constant.  The input loop
    (IN and G through M1, MC1 and D1) sets the complex pole pair, and the
    level shift RLS with CLS a real pole below 1 MHz, all roots of
    det(G + sC) = 0.  The same deck serves an extracted cell and a
    schematic, because it names nodes only.
    """

    conductance: np.ndarray = field(repr=False)
    capacitance: np.ndarray = field(repr=False)
    load:        complex    = 0j
    frequency:   float      = 0.0

    @classmethod
    def fit(cls, results):
        size = len(LOOP_NODES)
        real = np.array(_table(results, "y_re", size * size)).reshape(size, size)
        imag = np.array(_table(results, "y_im", size * size)).reshape(size, size)
        frequency = _field(results, "y_frequency")
        load = complex(_field(results, "y_load_re"), _field(results, "y_load_im"))
        capacitance = imag / (2 * np.pi * frequency)
        if np.any(np.diag(real) <= 0) or np.any(np.diag(capacitance) <= 0):
            raise ModelError("every node must have a positive conductance and capacitance")
        return cls(real, capacitance, load, frequency)

    def response(self, freq):
        freq = np.atleast_1d(np.asarray(freq, dtype=float))
        drive = np.zeros(len(LOOP_NODES))
        drive[0] = 1.0
        out = np.empty(freq.size, dtype=complex)
        for k, f in enumerate(freq):
            s = 2j * np.pi * f
            # the load's conductance is taken from its own admittance, and
            # its capacitance as in C
            load = self.load.real + s * self.load.imag / (2 * np.pi * self.frequency)
            v = np.linalg.solve(self.conductance + s * self.capacitance, drive)
            out[k] = -load * v[-1]
        return out

    def poles_hz(self):
        """Roots of det(G + sC), lowest first, in Hz."""
        roots = np.linalg.eigvals(-np.linalg.solve(self.capacitance, self.conductance))
        return roots[np.argsort(np.abs(roots))] / (2 * np.pi)

    def _sweep(self):
        freq = np.logspace(5, 11, 1201)
        return freq, self.response(freq)

    def bandwidth_hz(self):
        return response.bandwidth(*self._sweep())

    def peaking_db(self):
        return response.peaking(*self._sweep())


# ----------------------------------------------------------------------
# Distortion
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Transfer:
    """Static load current against TIA current at one code.

    A polynomial of degree 5 is fitted to the swept transfer over the
    signal's own swing, i = a0 + a1 x + a2 x^2 + ..., with x the input
    current less its bias.  The harmonics are computed from it over one
    period of the input; for a small swing A they reduce to
    HD2 = a2 A / 2 a1 and HD3 = a3 A^2 / 4 a1, the law's curvature at the
    signal swing.  The input loop's poles lie far above 10 MHz, so the
    static transfer stands for the signal frequency; the level shift's
    pole below 1 MHz moves the small-signal gain by under 0.1 dB.
    """

    bias:  float
    i_in:  np.ndarray = field(repr=False)
    i_out: np.ndarray = field(repr=False)

    DEGREE = 5
    POINTS = 64

    @classmethod
    def fit(cls, results, bias, prefix):
        i_in = _table(results, f"{prefix}_in")
        i_out = _table(results, f"{prefix}_out", i_in.size)
        if np.any(np.diff(i_in) <= 0):
            raise ModelError(f"{prefix}: the input current must rise")
        return cls(_finite("bias", bias), i_in, i_out)

    def harmonics(self, amplitude):
        """Amplitudes of harmonics 1 to 5 of the load current, for an
        input peak of `amplitude` times the bias."""
        swing = amplitude * self.bias
        x = self.i_in - self.bias
        inside = np.abs(x) <= swing * 1.0001
        if inside.sum() < 2 * self.DEGREE + 1:
            raise ModelError(f"too few swept points within a swing of {swing:.3g} A")
        if x[inside].min() > -0.999 * swing or x[inside].max() < 0.999 * swing:
            raise ModelError(f"the sweep does not reach a swing of {swing:.3g} A")
        coefficients = np.polyfit(x[inside] / swing, self.i_out[inside], self.DEGREE)
        phase = 2 * np.pi * np.arange(self.POINTS) / self.POINTS
        wave = np.polyval(coefficients, np.sin(phase))
        spectrum = 2 * np.abs(np.fft.rfft(wave)) / self.POINTS
        return spectrum[1:6]

    def thd_dbc(self, amplitude):
        levels = self.harmonics(amplitude)
        return 20 * math.log10(math.sqrt(np.sum(levels[1:] ** 2)) / levels[0])

    def hd3_dbc(self, amplitude):
        levels = self.harmonics(amplitude)
        return 20 * math.log10(levels[2] / levels[0])


# ----------------------------------------------------------------------
# Input noise
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Noise:
    """Input-referred current noise at one frequency.

        i_n^2 = (sum of v_k^2 + (T_vc v_vc)^2 + (T_vbn v_vbn)^2) / Z^2

    v_k are the core's own .noise contributions at OUT, grouped by
    block, with VC and VBN held by quiet sources.  v_vc and v_vbn are the
    control path's .noise at VC and VBN, and T_vc and T_vbn their AC
    transfers to OUT through the core.  Z is the transfer from the TIA's
    current to OUT.  The two control-path terms are taken as
    uncorrelated, and VMID's own noise, which moves D1 and D2 together,
    is left out.
    """

    groups:        dict
    z_out:         float
    vc_noise:      float
    vc_to_out:     float
    vbn_noise:     float
    vbn_to_out:    float

    @classmethod
    def fit(cls, results):
        groups = results.get("noise_groups")
        if not isinstance(groups, dict) or not groups:
            raise ModelError("block results have no noise_groups")
        groups = {name: _finite(f"noise of {name}", value) for name, value in groups.items()}
        values = {name: _field(results, name)
                  for name in ("z_out", "vc_noise", "vc_to_out", "vbn_noise", "vbn_to_out")}
        if values["z_out"] <= 0:
            raise ModelError("z_out must be positive")
        return cls(groups, **values)

    def terms(self):
        """Each contribution, input-referred, in A/rtHz."""
        terms = {name: value / self.z_out for name, value in self.groups.items()}
        terms["control VC"] = self.vc_noise * self.vc_to_out / self.z_out
        terms["control VBN"] = self.vbn_noise * self.vbn_to_out / self.z_out
        return terms

    def input_noise(self):
        return math.sqrt(sum(value ** 2 for value in self.terms().values()))


# ----------------------------------------------------------------------
# Mismatch draws
# ----------------------------------------------------------------------

def draws(samples, count, seed):
    """Vectors with the mean and covariance of the given samples.

    `samples` holds one parameter vector of a block run per row.  Each
    draw is the samples' mean plus their deviations weighted by
    independent unit normals and divided by sqrt(N - 1), so the draws
    keep the spread of every parameter and their correlations, across
    conditions too, within the span of the samples.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[0] < 3:
        raise ModelError("mismatch draws need at least 3 sample vectors")
    if not np.isfinite(samples).all():
        raise ModelError("a sample vector holds a value that is not finite")
    mean = samples.mean(axis=0)
    deviations = samples - mean
    weights = np.random.default_rng(seed).standard_normal((count, samples.shape[0]))
    return mean + weights @ deviations / math.sqrt(samples.shape[0] - 1)
