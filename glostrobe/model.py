# -----------------------------------------------------------------------------
# model.py : edge-by-edge loop model and its linear transfer
# -----------------------------------------------------------------------------
import argparse
import dataclasses
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

NDIVS = (10, 12, 14, 16)
SETTINGS = (0, 1, 2)

# Hold levels as shares of vdd by sel = 2 sel1 + sel0; the source decodes 11 as 10
HOLD_SHARE = {0: 0.50, 1: 0.30, 2: 0.70, 3: 0.70}

# Phase integration: Gauss-Legendre nodes on sub-intervals of at most this length
GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(4)
SUBSTEP = 0.5e-9
NEWTON_STEPS = 8
BISECTIONS = 60

# Transfer sweep for bandwidth and peaking, 10 kHz up to half the reference
SWEEP_POINTS = 1200


def bisect(function, low, high):
    """Root of a function that changes sign between low and high."""
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError(f"no sign change between {low:g} and {high:g}")
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return (low + high) / 2


# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
@dataclass
class Params:
    """Fitted figures of one corner.

    bands maps a band code to (vctrl in V, f in Hz) arrays of the ring's tuning, icp a pump setting
    to its up current in A, mismatch a setting to (I_dn - I_up) / I_up. reset_delay is the time
    both pump pulses overlap after the later edge, divider_delay the delay from ph0 to fb.
    static_offset is the feedback edge offset in s at which a cycle's net pump charge is zero
    (positive: feedback late), pump mismatch included. window_delay is how long after its clock
    edge each window flag samples UP or DN.
    """
    vdd: float
    bands: dict
    icp: dict
    mismatch: dict
    r: float
    c1: float
    c2: float
    bias_pole_hz: float
    reset_delay: float
    divider_delay: float
    static_offset: float = 0.0
    fref: float = 50e6
    window_delay: float = 1.5e-9
    corner: str = ""
    curves: dict = field(default=None, init=False, repr=False, compare=False)

    def __post_init__(self):
        self.bands = {int(band): (np.asarray(v, dtype=float), np.asarray(f, dtype=float))
                      for band, (v, f) in self.bands.items()}
        self.icp = {int(setting): float(value) for setting, value in self.icp.items()}
        self.mismatch = {int(setting): float(value) for setting, value in self.mismatch.items()}
        self.check()
        self.curves = {band: Tuning(v, f) for band, (v, f) in self.bands.items()}

    def check(self):
        positive = {"vdd": self.vdd, "r": self.r, "c1": self.c1, "c2": self.c2, "fref": self.fref,
                    "bias_pole_hz": self.bias_pole_hz}
        for name, value in positive.items():
            if not (math.isfinite(value) or value == math.inf) or not value > 0:
                raise ValueError(f"{name} must be positive, not {value}")
        for name in ("reset_delay", "divider_delay", "window_delay"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be finite and not negative, not {value}")
        if not math.isfinite(self.static_offset):
            raise ValueError(f"static_offset must be finite, not {self.static_offset}")
        if not self.bands:
            raise ValueError("no band tuning given")
        for setting in SETTINGS:
            if not (self.icp.get(setting, 0) > 0 and math.isfinite(self.icp[setting])):
                raise ValueError(f"pump setting {setting} has no positive current: {self.icp.get(setting)}")
            if not (abs(self.mismatch.get(setting, math.nan)) < 0.5):
                raise ValueError(f"pump setting {setting} has mismatch {self.mismatch.get(setting)}")

    @classmethod
    def typical(cls):
        """Stand-in figures near the typical corner's block benches, for tests and early use.

        reset_delay is the pulse overlap and divider_delay the ph0 to fb delay at tt.
        The bands are a smooth family through band 0 at 1174 MHz and band 15 at 314.6 MHz at
        mid-rail, with the period linear in code and about -14 % and +11 % at the window's ends.
        """
        vdd = 1.8
        vctrl = np.linspace(0.30, 0.70, 9) * vdd
        x = vctrl - 0.5 * vdd
        shape = 1 + 0.356 * x - 0.108 * x ** 2
        bands = {}
        for band in range(16):
            period = 1 / 1174e6 + band * (1 / 314.6e6 - 1 / 1174e6) / 15
            bands[band] = (vctrl, shape / period)
        return cls(vdd=vdd, bands=bands,
                   icp={0: 79.3e-6, 1: 99.1e-6, 2: 118.9e-6},
                   mismatch={0: 0.010, 1: 0.010, 2: 0.010},
                   r=8.8e3, c1=68e-12, c2=1.7e-12, bias_pole_hz=49e6,
                   reset_delay=437e-12, divider_delay=0.415e-9, corner="typical stand-in")

    def to_json(self, path):
        data = {name: getattr(self, name) for name in
                ("vdd", "icp", "mismatch", "r", "c1", "c2", "bias_pole_hz", "reset_delay",
                 "divider_delay", "static_offset", "fref", "window_delay", "corner")}
        data["bands"] = {str(band): [list(map(float, v)), list(map(float, f))] for band, (v, f) in self.bands.items()}
        data["icp"] = {str(k): v for k, v in self.icp.items()}
        data["mismatch"] = {str(k): v for k, v in self.mismatch.items()}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        return cls(**data)

    def pump(self, isel):
        """(up, down) current in A of a pump setting; isel 3 is the 120 uA setting."""
        setting = min(int(isel), 2)
        up = self.icp[setting]
        return up, up * (1 + self.mismatch[setting])

    def retuned(self, band, vctrl, f):
        """A copy whose band runs at f Hz at vctrl, its curve scaled to a measured point.

        The ring bench's loads differ from the whole loop's, so a model started from a
        transistor run should take that run's own frequency at the start.
        """
        if not (math.isfinite(f) and f > 0):
            raise ValueError(f"frequency {f} must be positive")
        ratio = f / float(self.curves[band](vctrl))
        bands = dict(self.bands)
        bands[band] = (bands[band][0], bands[band][1] * ratio)
        return dataclasses.replace(self, bands=bands)

    def hold_level(self, sel):
        return HOLD_SHARE[int(sel)] * self.vdd

    def pump_offset(self, isel):
        """Feedback edge offset in s at which the pump alone gives zero net charge.

        Both currents flow for reset_delay after the later edge, so a mismatch m is paid back
        by the extra width of the pulse that wins, m reset_delay of UP or m / (1 + m) of DN.
        """
        up, down = self.pump(isel)
        m = down / up - 1
        return self.reset_delay * (m if m >= 0 else m / (1 + m))

    def reference_shift(self, isel):
        """How much later the detector must see the reference for the loop to settle at static_offset."""
        return self.static_offset - self.pump_offset(isel)


# -----------------------------------------------------------------------------
# Tuning curve of one band
# -----------------------------------------------------------------------------
class Tuning:
    """f(v) of one band: a least-squares cubic over the measured points, straight beyond them."""

    def __init__(self, vctrl, f):
        vctrl, f = np.asarray(vctrl, dtype=float), np.asarray(f, dtype=float)
        if vctrl.ndim != 1 or vctrl.shape != f.shape or vctrl.size < 2:
            raise ValueError("a tuning curve needs matching 1-D arrays of at least two points")
        if not (np.isfinite(vctrl).all() and np.isfinite(f).all() and (f > 0).all()):
            raise ValueError("a tuning curve holds a non-finite or non-positive point")
        if not (np.diff(vctrl) > 0).all():
            raise ValueError("tuning points must rise in vctrl")
        if not (np.diff(f) > 0).all():
            raise ValueError(f"tuning does not rise with vctrl: {list(f)}")
        self.low, self.high = float(vctrl[0]), float(vctrl[-1])
        self.poly = np.polynomial.Polynomial.fit(vctrl, f, min(3, vctrl.size - 1))
        self.slope = self.poly.deriv()
        self.f_low, self.f_high = float(self.poly(self.low)), float(self.poly(self.high))
        self.s_low, self.s_high = float(self.slope(self.low)), float(self.slope(self.high))
        inside = np.linspace(self.low, self.high, 64)
        if not (self.slope(inside) > 0).all():
            raise ValueError("the fitted tuning curve does not rise everywhere in its window")

    def __call__(self, v):
        v = np.asarray(v, dtype=float)
        inside = self.poly(np.clip(v, self.low, self.high))
        below = self.f_low + self.s_low * (v - self.low)
        above = self.f_high + self.s_high * (v - self.high)
        f = np.where(v < self.low, below, np.where(v > self.high, above, inside))
        # A starved ring still runs slowly; keep the frequency positive far below the window.
        return np.maximum(f, 0.05 * self.f_low)

    def gain(self, v):
        """df/dv in Hz/V."""
        if v < self.low:
            return self.s_low
        if v > self.high:
            return self.s_high
        return float(self.slope(v))

    def inverse(self, f):
        """vctrl that gives f, or None outside the measured window."""
        if not self.f_low <= f <= self.f_high:
            return None
        return bisect(lambda v: float(self.poly(v)) - f, self.low, self.high)


def lock_point(params, ndiv, band=None):
    """(band, vctrl) of lock at N: the band whose mid-rail frequency is nearest the target.

    Band search ends on that band, so the loop locks there; a band that cannot reach the target
    inside its measured window fails.
    """
    target = ndiv * params.fref
    if band is None:
        middle = 0.5 * params.vdd
        band = min(params.curves, key=lambda code: abs(float(params.curves[code](middle)) - target))
    vctrl = params.curves[band].inverse(target)
    if vctrl is None:
        raise ValueError(f"band {band} does not reach {target / 1e6:g} MHz inside its measured window")
    return band, vctrl


# -----------------------------------------------------------------------------
# Filter and bias pole between edges
# -----------------------------------------------------------------------------
class Segment:
    """Exact filter and bias-pole solution over a span of constant pump current.

    With Q = C1 vzero + C2 vctrl and d = vctrl - vzero,
        dQ/dt = I,  dd/dt = I / C2 - d / tau2,  tau2 = R C1 C2 / (C1 + C2),
    so vctrl(t) = alpha + beta t + gamma exp(-t / tau2), and vbias, the bias pole's output,
        dvbias/dt = (vctrl - vbias) / taub,
    follows in closed form as well.
    """

    def __init__(self, params, vctrl, vzero, vbias, current):
        r, c1, c2 = params.r, params.c1, params.c2
        total = c1 + c2
        self.c1, self.c2, self.total = c1, c2, total
        self.tau2 = r * c1 * c2 / total
        self.taub = 1 / (2 * math.pi * params.bias_pole_hz)
        if abs(self.taub - self.tau2) < 1e-6 * self.tau2:
            self.taub *= 1 + 1e-5
        self.q0 = c1 * vzero + c2 * vctrl
        self.current = current
        self.d_end = current * self.tau2 / c2
        self.d_start = vctrl - vzero

        self.alpha = (self.q0 + c1 * self.d_end) / total
        self.beta = current / total
        self.gamma = c1 * (self.d_start - self.d_end) / total
        self.gamma_b = self.gamma * self.tau2 / (self.tau2 - self.taub)
        self.rest_b = vbias - self.alpha + self.beta * self.taub - self.gamma_b

    def vctrl(self, t):
        return self.alpha + self.beta * t + self.gamma * np.exp(-t / self.tau2)

    def vzero(self, t):
        q = self.q0 + self.current * t
        d = self.d_end + (self.d_start - self.d_end) * math.exp(-t / self.tau2)
        return (q - self.c2 * d) / self.total

    def vbias(self, t):
        t = np.asarray(t, dtype=float)
        if self.taub == 0:
            return self.vctrl(t)
        return (self.alpha + self.beta * (t - self.taub) + self.gamma_b * np.exp(-t / self.tau2)
                + self.rest_b * np.exp(-t / self.taub))


# -----------------------------------------------------------------------------
# Edge-by-edge loop
# -----------------------------------------------------------------------------
class Loop:
    """The loop stepped edge by edge at one corner.

    State: time, vctrl and vzero (filter), vbias (bias pole output, in volts of vctrl), phase
    (output cycles the divider has counted since its last feedback edge, 0 to N), the detector's
    UP and DN, and feedback edges still in the divider's delay. Start from a transistor run with
    Loop(params, ndiv, band, vctrl, vzero, isel, t, vbias=..., next_fb=...), next_fb being the
    time of the next feedback rising edge at the detector.
    """

    def __init__(self, params, ndiv, band, vctrl, vzero=None, isel=0, t=0.0, phase=0.0,
                 vbias=None, next_fb=None):
        self.params = params
        self.ndiv, self.band, self.isel = int(ndiv), int(band), int(isel)
        if self.band not in params.curves:
            raise ValueError(f"band {band} is not in the fitted tuning")
        self.time = float(t)
        self.vctrl = float(vctrl)
        self.vzero = float(vctrl if vzero is None else vzero)
        self.vbias = float(vctrl if vbias is None else vbias)
        self.up = self.dn = False
        self.reset_at = None
        self.refs_pending = []
        self.fb_pending = []
        self.samples = []
        self.hold, self.en = False, True
        if next_fb is None:
            self.phase = float(phase)
        else:
            lead = next_fb - params.divider_delay - self.time
            f = float(self.frequency(self.vbias))
            if lead >= 0:
                self.phase = self.ndiv - f * lead
            else:
                self.fb_pending.append(float(next_fb))
                self.phase = -f * lead
        if not 0 <= self.phase < self.ndiv:
            raise ValueError(f"divider phase {self.phase:.3f} lies outside 0 to {self.ndiv}")

    def frequency(self, vbias):
        return self.params.curves[self.band](vbias)

    @classmethod
    def locked(cls, params, ndiv, isel=0, t=0.0, band=None):
        """A loop in lock at N: vctrl on the tuning curve, next feedback edge at time t."""
        band, vctrl = lock_point(params, ndiv, band)
        return cls(params, ndiv, band, vctrl, vctrl, isel, t - 1e-12, vbias=vctrl,
                   next_fb=t + params.static_offset)

    # -------------------------------------------------------------------------
    # Stepping
    # -------------------------------------------------------------------------
    def advance(self, until, ref_edges, *, band, ndiv, isel, hold, sel, en):
        """Run to `until` with these controls, taking the reference rising edges in ref_edges.

        Returns [(time, name, value)] in time order: ("fb", 1) at each feedback rising edge, and
        ("wide", 0/1) and ("wide_fb", 0/1) where the detector samples its window flags. A flag
        sampled after `until` comes out of the next call.
        """
        p = self.params
        if until < self.time:
            raise ValueError(f"cannot run back from {self.time} to {until}")
        if int(band) not in p.curves:
            raise ValueError(f"band {band} is not in the fitted tuning")
        self.band, self.ndiv, self.isel = int(band), int(ndiv), int(isel)
        self.hold, self.en = bool(hold), bool(en)
        level = p.hold_level(sel)
        if not self.en:
            self.up = self.dn = False
            self.reset_at = None

        # Reference edges as the detector sees them. The shift makes the model's own offset of
        # zero net charge, from pump mismatch over the reset overlap, equal to static_offset.
        shift = p.reference_shift(self.isel)
        for edge in sorted(float(edge) for edge in ref_edges if self.time <= edge < until):
            self.refs_pending.append(max(edge + shift, self.time))
            self.samples.append((edge + p.window_delay, "wide"))

        events = []
        while True:
            if self.hold:
                self.vctrl = self.vzero = level
            due = self.refs_pending + self.fb_pending + [when for when, _ in self.samples]
            if self.reset_at is not None:
                due.append(self.reset_at)
            next_event = min(due, default=math.inf)
            crossed = self._run(min(next_event, until))
            if crossed is not None:
                self.fb_pending.append(crossed + p.divider_delay)
                continue
            if next_event > until:
                break

            # detector reset after the reset delay
            if self.reset_at is not None and self.reset_at <= self.time:
                self.up = self.dn = False
                self.reset_at = None

            # reference edge into the UP flop
            for edge in [edge for edge in self.refs_pending if edge <= self.time]:
                self.refs_pending.remove(edge)
                self._clock("up")

            # feedback edge into the DN flop
            for edge in [edge for edge in self.fb_pending if edge <= self.time]:
                self.fb_pending.remove(edge)
                events.append((float(edge), "fb", 1))
                self._clock("dn")
                self.samples.append((edge + p.window_delay, "wide_fb"))

            # window flags
            for sample in sorted(sample for sample in self.samples if sample[0] <= self.time):
                self.samples.remove(sample)
                events.append((float(sample[0]), sample[1], int(self.up or self.dn)))

        events.sort(key=lambda event: event[0])
        return events

    def _clock(self, flop):
        if not self.en or self.reset_at is not None:
            return
        setattr(self, flop, True)
        if self.up and self.dn:
            self.reset_at = self.time + self.params.reset_delay

    def current(self):
        """Pump current into vctrl in A."""
        if self.hold or not self.en:
            return 0.0
        up, down = self.params.pump(self.isel)
        return up * self.up - down * self.dn

    def _run(self, stop):
        """Advance the state to `stop` or to the divider's next count of N, whichever comes first.

        Returns the time of the count when the divider reached N on the way, else None.
        """
        span = stop - self.time
        if span <= 0:
            return None
        segment = Segment(self.params, self.vctrl, self.vzero, self.vbias, self.current())
        needed = self.ndiv - self.phase

        # phase over sub-intervals by Gauss-Legendre quadrature
        count = max(1, math.ceil(span / SUBSTEP))
        edges = np.linspace(0.0, span, count + 1)
        half = np.diff(edges) / 2
        nodes = (edges[:-1] + half)[:, None] + half[:, None] * GAUSS_NODES[None, :]
        gains = (self.frequency(segment.vbias(nodes)) * GAUSS_WEIGHTS[None, :]).sum(axis=1) * half
        totals = np.concatenate(([0.0], np.cumsum(gains)))

        if totals[-1] < needed:
            self._set(segment, span, self.phase + totals[-1])
            return None

        # crossing time by Newton steps inside its sub-interval
        k = int(np.searchsorted(totals, needed)) - 1
        start, rest = edges[k], needed - totals[k]
        t = start + rest / float(self.frequency(segment.vbias(start)))
        for _ in range(NEWTON_STEPS):
            t = min(max(t, start), edges[k + 1])
            half_span = (t - start) / 2
            points = start + half_span + half_span * GAUSS_NODES
            gained = float((self.frequency(segment.vbias(points)) * GAUSS_WEIGHTS).sum() * half_span)
            error = gained - rest
            t -= error / float(self.frequency(segment.vbias(t)))
            if abs(error) < 1e-9:
                break
        t = min(max(t, start), edges[k + 1])
        self._set(segment, t, 0.0)
        return self.time

    def _set(self, segment, t, phase):
        self.vctrl = float(np.clip(segment.vctrl(t), 0.0, self.params.vdd))
        self.vzero = float(np.clip(segment.vzero(t), 0.0, self.params.vdd))
        self.vbias = float(segment.vbias(t))
        self.phase = phase
        self.time += t


def reference_edges(start, stop, fref, modulation=None):
    """Rising edges of the reference in [start, stop); `modulation(t)` shifts each edge in s."""
    first = math.ceil(start * fref - 1e-9)
    edges = np.arange(first, math.ceil(stop * fref)) / fref
    edges = edges[(edges >= start) & (edges < stop)]
    if modulation is not None:
        edges = edges + np.array([modulation(edge) for edge in edges])
    return list(edges)


# -----------------------------------------------------------------------------
# Linear transfer
# -----------------------------------------------------------------------------
def transfer(params, ndiv, isel, band, vctrl, f, sampled=True):
    """(open loop, closed loop) at frequencies f in Hz, linearised at the lock point.

    The closed loop is the feedback edge's time shift over the reference's, 1 at low frequency.
    The pump gives the mean of its up and down currents. With sampled set, the open loop is that
    of the sampled loop, each cycle's charge an impulse at its reference edge; otherwise it is
    the continuous approximation.
    """
    p = params
    f = np.asarray(f, dtype=float)
    up, down = p.pump(isel)
    icp = (up + down) / 2
    kvco = p.curves[band].gain(vctrl)
    total = p.c1 + p.c2
    tau_zero = p.r * p.c1
    tau2 = p.r * p.c1 * p.c2 / total
    taub = 1 / (2 * math.pi * p.bias_pole_hz)
    if not sampled:
        s = 2j * math.pi * f
        filter_z = (1 + s * tau_zero) / (s * total * (1 + s * tau2))
        open_loop = icp * filter_z / (1 + s * taub) * kvco / (s * ndiv) * np.exp(-s * p.divider_delay)
        return open_loop, open_loop / (1 + open_loop)

    # Output cycles gained per coulomb t after a charge impulse:
    #   g(t) = kvco [(t + tau_zero - tau2 - taub) / C + a exp(-t / tau2) + b exp(-t / taub)]
    # and a feedback edge k cycles later sees g(k T - divider delay).
    if abs(taub - tau2) < 1e-6 * tau2:
        taub *= 1 + 1e-5
    a = tau2 * (1 - tau_zero / tau2) / (total * (1 - taub / tau2))
    b = taub * (1 - tau_zero / taub) / (total * (1 - tau2 / taub)) if taub > 0 else 0.0
    period = 1 / p.fref
    late = period - p.divider_delay
    inverse = np.exp(-2j * math.pi * f * period)
    ramp = (late * inverse / (1 - inverse) + period * inverse ** 2 / (1 - inverse) ** 2) / total
    step = (tau_zero - tau2 - taub) / total * inverse / (1 - inverse)

    def decay(tau):
        ratio = math.exp(-period / tau)
        return math.exp(-late / tau) * inverse / (1 - ratio * inverse)

    cycles = ramp + step + a * decay(tau2) + (b * decay(taub) if taub > 0 else 0.0)
    open_loop = icp * kvco * cycles / (ndiv * p.fref)
    return open_loop, open_loop / (1 + open_loop)


def bandwidth_peaking(params, ndiv, isel, band, vctrl, sampled=True):
    """(closed-loop -3 dB bandwidth in Hz, peaking in dB) at the lock point."""
    sweep = np.logspace(4, math.log10(params.fref / 2), SWEEP_POINTS)
    magnitude = np.abs(transfer(params, ndiv, isel, band, vctrl, sweep, sampled)[1])
    top = int(np.argmax(magnitude))
    peaking = 20 * math.log10(max(magnitude[top], 1.0))
    below = np.nonzero(magnitude[top:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB inside the sweep")
    k = top + int(below[0])
    level = lambda f: abs(transfer(params, ndiv, isel, band, vctrl, [f], sampled)[1][0]) - 1 / math.sqrt(2)
    return bisect(level, sweep[k - 1], sweep[k]), peaking


def figures(params, ndiv, isel):
    """(band, vctrl, bw in Hz, peaking in dB) of N at its lock point."""
    band, vctrl = lock_point(params, ndiv)
    bw, peaking = bandwidth_peaking(params, ndiv, isel, band, vctrl)
    return band, vctrl, bw, peaking


def held_figures(params, ndiv, table):
    """(band, vctrl, isel, bw in Hz, peaking in dB) of N at its lock point, at the setting that
    the pump table `table` gives for the lock band."""
    band, vctrl = lock_point(params, ndiv)
    isel = table[(ndiv, band)]
    bw, peaking = bandwidth_peaking(params, ndiv, isel, band, vctrl)
    return band, vctrl, isel, bw, peaking


# -----------------------------------------------------------------------------
# Pump table
# -----------------------------------------------------------------------------
BANDWIDTH_LIMITS = (1.5e6, 4e6)
BANDWIDTH_TARGET = (2.5e6, 3.6e6)
PEAKING_LIMIT = 2.0
TABLE_NAMES = ("PUMP_BOUNDARY", "PUMP_SLOW", "PUMP_TABLE")
NSEL = {10: 0, 12: 1, 14: 2, 16: 3}
BANDS = 16


def margin(bw, peaking):
    """Least relative margin to the bandwidth window and the peaking limit; negative fails."""
    low, high = BANDWIDTH_LIMITS
    return min(bw / low - 1, 1 - bw / high, 1 - peaking / PEAKING_LIMIT)


@dataclass(frozen=True)
class PumpTable:
    """Pump setting by N and band: bands up to boundary[N] take slow[N], the others rest[N].

    At one N a slower process or a hotter ring needs a faster band, that is a lower code, so
    the bands at or below the boundary are the slow corner's.
    """
    boundary: dict
    slow: dict
    rest: dict

    def __post_init__(self):
        for name in ("boundary", "slow", "rest"):
            values = getattr(self, name)
            if set(values) != set(NDIVS):
                raise ValueError(f"the pump table's {name} holds N = {sorted(values)}, not {list(NDIVS)}")
        for ndiv in NDIVS:
            if not 0 <= self.boundary[ndiv] < BANDS:
                raise ValueError(f"boundary band {self.boundary[ndiv]} at N = {ndiv} is not a band")
            if self.slow[ndiv] not in range(4) or self.rest[ndiv] not in range(4):
                raise ValueError(f"pump settings {self.slow[ndiv]}, {self.rest[ndiv]} at N = {ndiv} are not 2-bit")

    def __getitem__(self, key):
        ndiv, band = key
        if ndiv not in NSEL or not 0 <= band < BANDS:
            raise KeyError(key)
        return self.slow[ndiv] if band <= self.boundary[ndiv] else self.rest[ndiv]


def corner_setting(params, ndiv):
    """(band, isel): the lock band at N and the lowest setting that brings the loop to the bottom
    of BANDWIDTH_TARGET inside the limits, or failing that the one with the widest bandwidth
    inside them. A higher setting adds pump noise and peaking, so no more is taken than needed."""
    band, vctrl = lock_point(params, ndiv)
    inside = []
    for isel in SETTINGS:
        bw, peaking = bandwidth_peaking(params, ndiv, isel, band, vctrl)
        if margin(bw, peaking) > 0:
            inside.append((isel, bw))
    if not inside:
        raise ValueError(f"no pump setting keeps N = {ndiv} inside the limits at {params.corner}")
    reaching = [isel for isel, bw in inside if bw >= BANDWIDTH_TARGET[0]]
    return band, min(reaching) if reaching else max(inside, key=lambda entry: entry[1])[0]


def group_setting(group, ndiv, wanted):
    """The setting shared by corners on one side of a boundary: the one they all want, else the
    one with the most margin at their worst corner."""
    if len(set(wanted)) == 1:
        return wanted[0]
    worst = {isel: min(margin(*figures(params, ndiv, isel)[2:]) for params in group) for isel in SETTINGS}
    return max(SETTINGS, key=lambda isel: worst[isel])


def choose_table(corners):
    """PumpTable from the Params of several corners.

    Each corner wants corner_setting() at its own lock band. At each N the corners are split by
    lock band into a slow side (lower codes) and the rest, at the split that gives the most
    corners their wanted setting; the boundary lies halfway between the two sides' nearest bands.
    Corners that share a band share a setting.
    """
    if not corners:
        raise ValueError("no corner to choose the pump table at")
    boundary, slow, rest = {}, {}, {}
    for ndiv in NDIVS:
        wanted = [corner_setting(params, ndiv) for params in corners]
        bands = sorted({band for band, _ in wanted})
        best = None
        for split in [-1] + bands[:-1]:
            low = [k for k, (band, _) in enumerate(wanted) if band <= split]
            high = [k for k, (band, _) in enumerate(wanted) if band > split]
            settings = {}
            for side in (low, high):
                if side:
                    shared = group_setting([corners[k] for k in side], ndiv, [wanted[k][1] for k in side])
                    settings.update({k: shared for k in side})
            served = sum(settings[k] == wanted[k][1] for k in range(len(corners)))
            if best is None or served > best[0]:
                best = (served, split, settings)
        _, split, settings = best
        high = [wanted[k][0] for k in settings if wanted[k][0] > split]
        rest[ndiv] = next(settings[k] for k in settings if wanted[k][0] > split)
        if split < 0:
            boundary[ndiv], slow[ndiv] = 0, rest[ndiv]
        else:
            boundary[ndiv] = (split + min(high)) // 2
            slow[ndiv] = next(settings[k] for k in settings if wanted[k][0] <= split)
    return PumpTable(boundary, slow, rest)


def _entries(text, name, width):
    """Entries of `localparam logic [..] NAME = {...};`, leftmost first, each a `width`-bit literal."""
    size = 4 * width
    found = re.findall(r"localparam\s+logic\s*\[" + str(size - 1) + r":0\]\s*" + name + r"\s*=\s*\{([^}]*)\}\s*;", text)
    if len(found) != 1:
        raise ValueError(f"the register block holds {len(found)} {name} constants of {size} bits, not one")
    if f"{name}[{width} * nsel +: {width}]" not in text:
        raise ValueError(f"{name} is not indexed as [{width} * nsel +: {width}]")
    values = []
    for entry in (entry.strip() for entry in found[0].split(",")):
        match = re.fullmatch(rf"{width}'(b[01]{{{width}}}|d\d+)", entry)
        if not match:
            raise ValueError(f"{name} entry {entry!r} is not a {width}-bit literal")
        value = int(match[1][1:], 2 if match[1][0] == "b" else 10)
        if value >= 2 ** width:
            raise ValueError(f"{name} entry {entry!r} does not fit {width} bits")
        values.append(value)
    if len(values) != 4:
        raise ValueError(f"{name} holds {len(values)} entries, not 4")
    return {ndiv: values[3 - nsel] for ndiv, nsel in NSEL.items()}


def read_table(text):
    """PumpTable from the register block's source, which holds it as three marked constants:
        localparam logic [15:0] PUMP_BOUNDARY = {4'dA, 4'dB, 4'dC, 4'dD};
        localparam logic [7:0]  PUMP_SLOW     = {2'bAA, 2'bBB, 2'bCC, 2'bDD};
        localparam logic [7:0]  PUMP_TABLE    = {2'bAA, 2'bBB, 2'bCC, 2'bDD};
    indexed [4 * nsel +: 4] and [2 * nsel +: 2], so the rightmost entry serves nsel 0 (N = 10).
    """
    return PumpTable(_entries(text, "PUMP_BOUNDARY", 4), _entries(text, "PUMP_SLOW", 2), _entries(text, "PUMP_TABLE", 2))


def format_table(table):
    parts = []
    for ndiv in NDIVS:
        if table.slow[ndiv] == table.rest[ndiv]:
            parts.append(f"{ndiv}: {table.rest[ndiv]:02b}")
        else:
            parts.append(f"{ndiv}: {table.slow[ndiv]:02b} to band {table.boundary[ndiv]}, {table.rest[ndiv]:02b} above")
    return "; ".join(parts)


def table_text(table, corners):
    """The register block's three constants for `table`, marked as generated from `corners`."""
    order = sorted(NDIVS, reverse=True)
    boundary = ", ".join(f"4'd{table.boundary[ndiv]}" for ndiv in order)
    slow = ", ".join(f"2'b{table.slow[ndiv]:02b}" for ndiv in order)
    rest = ", ".join(f"2'b{table.rest[ndiv]:02b}" for ndiv in order)
    return ("  // Pump table, generated by glostrobe/model.py from the model's fit at\n"
            f"  // {', '.join(corners)}. By nsel, N = 16, 14, 12, 10 from the left, bands up to\n"
            "  // PUMP_BOUNDARY take PUMP_SLOW and the others PUMP_TABLE.\n"
            f"  localparam logic [15:0] PUMP_BOUNDARY = {{{boundary}}};\n"
            f"  localparam logic [7:0]  PUMP_SLOW     = {{{slow}}};\n"
            f"  localparam logic [7:0]  PUMP_TABLE    = {{{rest}}};\n")


TABLE_BLOCK = re.compile(r"  // Pump table, generated by .*?\n(?:  //.*\n)*(?:  localparam logic \[\d+:0\]\s+PUMP_\w+\s*=\s*\{[^}]*\};\n){3}")


def write_table(path, table, corners):
    """Replace the generated constants in the register block at `path`; exactly one block must stand."""
    path = Path(path)
    text = path.read_text()
    if len(TABLE_BLOCK.findall(text)) != 1:
        raise ValueError(f"{path} holds no single generated pump table block")
    text = TABLE_BLOCK.sub(lambda _: table_text(table, corners), text)
    if read_table(text) != table:
        raise ValueError(f"{path} does not read back the table written")
    path.write_text(text)


def main(argv=None):
    """Fill the register block's pump table from the model benches' params.json of each corner."""
    parser = argparse.ArgumentParser(description="Fill rtl/regs.sv's pump table from fitted corners.")
    parser.add_argument("params", nargs="+", help="params.json of the model bench, one a corner")
    parser.add_argument("--registers", default=str(Path(__file__).resolve().parent.parent / "rtl" / "regs.sv"))
    args = parser.parse_args(argv)
    corners = [Params.from_json(path) for path in args.params]
    table = choose_table(corners)
    for params in corners:
        for ndiv in NDIVS:
            band, vctrl = lock_point(params, ndiv)
            bw, peaking = bandwidth_peaking(params, ndiv, table[(ndiv, band)], band, vctrl)
            print(f"{params.corner} N = {ndiv}: band {band}, setting {table[(ndiv, band)]:02b}, "
                  f"{bw / 1e6:.3f} MHz, {peaking:.2f} dB")
    write_table(args.registers, table, [params.corner for params in corners])
    print(f"pump table: {format_table(table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
