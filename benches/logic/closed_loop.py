# -----------------------------------------------------------------------------
# closed_loop.py : the loop model stepped around the logic in cocotb
# -----------------------------------------------------------------------------
import heapq
import random
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

from glostrobe import model

PERIOD_PS = 20_000
HALF_PS = PERIOD_PS // 2
FB_HIGH_PS = 2_000
CMP_DELAY_PS = 1_000
LOOKAHEAD_PS = 500
NDIV_BY_NSEL = {0: 10, 1: 12, 2: 14, 3: 16}
NSEL_BY_NDIV = {ndiv: nsel for nsel, ndiv in NDIV_BY_NSEL.items()}

ADDR_CTRL, ADDR_DIV, ADDR_BAND, ADDR_STATUS, ADDR_MON, ADDR_MON_CODE, ADDR_PUMP = range(7)
ADDR_TRIM = tuple(range(7, 15))
TRIMS = tuple(f"t{phase}" for phase in range(8))

OUTPUTS = ("rdata", "hold", "sel", "en", "fast", "band", "nsel", "isel", "lock", "lol", "cal_fail",
           "mon_en", "mon_sel", "cmp_clk", "ladder", "mon_done", "skew_en", "chop") + TRIMS


# -----------------------------------------------------------------------------
# Band tables
# -----------------------------------------------------------------------------
def read_bands(path):
    """band -> (vctrl array, f array in Hz) from a 'band vctrl_v f_mhz' table."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"band table {path} is missing")
    points = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 'band vctrl_v f_mhz', got {line!r}")
        band, vctrl, f_mhz = int(fields[0]), float(fields[1]), float(fields[2])
        points.setdefault(band, []).append((vctrl, f_mhz * 1e6))
    if sorted(points) != list(range(16)):
        raise ValueError(f"{path} does not hold bands 0 to 15")
    bands = {}
    for band, pairs in points.items():
        pairs.sort()
        if len(pairs) < 3:
            raise ValueError(f"{path}: band {band} has {len(pairs)} points, not 3")
        bands[band] = (np.array([v for v, _ in pairs]), np.array([f for _, f in pairs]))
    return bands


def params_with_bands(bands, scale=1.0):
    """Typical loop figures with these band tables, every frequency times `scale`.

    The tables span 0.30 to 0.70 of their corner's supply, which sets the hold levels.
    """
    base = model.Params.typical()
    scaled = {band: (v, f * scale) for band, (v, f) in bands.items()}
    vdd = round(max(float(v.max()) for v, _ in bands.values()) / 0.70, 4)
    return model.Params(vdd=vdd, bands=scaled, icp=base.icp, mismatch=base.mismatch,
                        r=base.r, c1=base.c1, c2=base.c2, bias_pole_hz=base.bias_pole_hz,
                        reset_delay=base.reset_delay, divider_delay=base.divider_delay,
                        static_offset=base.static_offset, fref=base.fref, corner=base.corner)


def count_error(params, band, ndiv, cycles=64, share=0.5):
    """Feedback edges over `cycles` reference cycles less the target, at a hold level."""
    f = float(params.curves[band](share * params.vdd))
    return cycles * f / (ndiv * params.fref) - cycles


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
@dataclass
class Cycle:
    index: int
    time_ps: int
    values: dict


@dataclass
class Trace:
    cycles: list = field(default_factory=list)
    hold_en_violations: int = 0
    loop_changes_at_rising: int = 0
    loop_changes_at_falling: int = 0
    fb_edges_ps: list = field(default_factory=list)
    ref_edges_ps: list = field(default_factory=list)
    cmp_pulses: int = 0
    skew_pulses: int = 0
    release_ps: int = None
    release_index: int = None

    def rises(self, name):
        """Times in ps of the rising edges where `name` went from 0 to 1 between cycles."""
        times = []
        for before, after in zip(self.cycles, self.cycles[1:]):
            if not before.values[name] and after.values[name]:
                times.append(after.time_ps)
        return times

    def falls(self, name):
        times = []
        for before, after in zip(self.cycles, self.cycles[1:]):
            if before.values[name] and not after.values[name]:
                times.append(after.time_ps)
        return times


# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------
class ClosedLoop:
    """Reference clock, bus and loop model around glostrobe_ctrl, stepped half a period at a time.

    At each clock edge the logic's outputs are read after the edge and the model is run to the next
    edge with them; its feedback edges and window flags are then driven at their own times. In
    skew mode the comparator's decisions come from `skew`, an object whose decide(edge_ps, values)
    gives the comparator's output for the window and chop in values.
    """

    def __init__(self, dut, params, *, jitter_ps=0.0, seed=1, duty=0.5, flags_low=False, skew=None):
        self.dut = dut
        self.skew = skew
        self.flags_low = flags_low
        self.params = params
        self.random = random.Random(seed)
        self.jitter_ps = jitter_ps
        self.duty = duty
        self.trace = Trace()
        self.pending = []
        self.writes = []
        self.skip_reference = 0
        self.skipping_next = False
        self.skipping = False
        self.loop = None
        self.origin_ps = None
        self.level = 0
        self.index = 0
        self.loop_state = None

    # -------------------------------------------------------------------------
    # Start
    # -------------------------------------------------------------------------
    async def start(self, reset_cycles=4):
        """Hold reset from time zero and release it between edges after `reset_cycles`."""
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        for name in ("fb", "wide", "wide_fb", "cmp", "addr", "wdata", "we"):
            getattr(dut, name).value = 0
        await Timer(1, "ns")
        self.origin_ps = int(get_sim_time("ps"))
        await ReadOnly()
        vctrl = self.params.hold_level(0)
        self.loop = model.Loop(self.params, self.ndiv(), int(dut.band.value), vctrl, vctrl,
                               int(dut.isel.value), t=0.0)
        self.run_model(self.origin_ps, [self.origin_ps + HALF_PS], {name: self.value(name) for name in OUTPUTS})
        await self.step_to(self.origin_ps + HALF_PS)
        await self.cycles(reset_cycles)
        await self.release()

    async def release(self, after_ps=3_000):
        await self.wait_ps(after_ps)
        self.dut.rst_n.value = 1
        self.trace.release_ps = int(get_sim_time("ps"))
        self.trace.release_index = len(self.trace.cycles)

    async def reset(self, cycles=3):
        """Assert reset between edges for some cycles, then release it."""
        await self.wait_ps(3_000)
        self.dut.rst_n.value = 0
        await self.cycles(cycles)
        await self.release()

    def ndiv(self):
        return NDIV_BY_NSEL[int(self.dut.nsel.value)]

    # -------------------------------------------------------------------------
    # Bus
    # -------------------------------------------------------------------------
    async def write(self, addr, data):
        """One bus write, set up at a falling edge and taken at the next rising edge."""
        self.writes.append((addr, data))
        while self.writes or self.dut.we.value:
            await self.cycles(1)

    async def read(self, addr):
        """rdata for `addr`, read 1 ns after the rising edge the driver stopped at."""
        await self.wait_ps(1_000)
        self.dut.addr.value = addr
        await Timer(1, "ps")
        await ReadOnly()
        return int(self.dut.rdata.value)

    # -------------------------------------------------------------------------
    # Stepping
    # -------------------------------------------------------------------------
    async def cycles(self, count):
        for _ in range(count):
            await self.half_period()
            await self.half_period()

    async def until(self, condition, limit):
        """Run whole cycles until condition(values) holds; False if `limit` cycles pass first."""
        for _ in range(limit):
            await self.cycles(1)
            if condition(self.trace.cycles[-1].values):
                return True
        return False

    async def wait_ps(self, span):
        """Run events for `span` ps from now without crossing a clock edge."""
        now = int(get_sim_time("ps"))
        edge = self.next_edge_ps(now)
        if now + span >= edge:
            raise ValueError("a wait between edges must end before the next edge")
        await self.drain(now + span)
        target = now + span
        if int(get_sim_time("ps")) < target:
            await Timer(target - int(get_sim_time("ps")), "ps")

    def next_edge_ps(self, now):
        offset = (now - self.origin_ps) % HALF_PS
        return now + HALF_PS - offset

    async def half_period(self):
        now = int(get_sim_time("ps"))
        await self.step_to(self.next_edge_ps(now))

    async def step_to(self, edge_ps):
        """Drive pending events up to a clock edge, toggle the clock there and run the model on."""
        await self.drain(edge_ps)
        now = int(get_sim_time("ps"))
        if now < edge_ps:
            await Timer(edge_ps - now, "ps")

        dut = self.dut
        rising = self.level == 0
        self.level ^= 1
        if rising and self.skipping_next:
            self.skipping_next = False
            self.skipping = True
        elif self.skipping:
            self.skipping = False
        else:
            dut.clk.value = self.level
            if rising:
                self.trace.ref_edges_ps.append(edge_ps)
        if not rising:
            self.bus_setup()

        await ReadOnly()
        values = {name: self.value(name) for name in OUTPUTS}
        if values["hold"] and values["en"]:
            self.trace.hold_en_violations += 1
        state = (values["hold"], values["en"])
        if self.loop_state is not None and state != self.loop_state:
            if rising:
                self.trace.loop_changes_at_rising += 1
            else:
                self.trace.loop_changes_at_falling += 1
        self.loop_state = state
        if rising:
            self.trace.cycles.append(Cycle(self.index, edge_ps, values))
            self.index += 1
        if values["cmp_clk"] == 1:
            self.compare(edge_ps, values)

        following = edge_ps + HALF_PS
        reference = []
        if not rising:
            if self.skip_reference:
                self.skip_reference -= 1
                self.skipping_next = True
            else:
                reference = [following]
        self.run_model(edge_ps, reference, values)

    def run_model(self, edge_ps, reference, values):
        """Run the model to LOOKAHEAD_PS past the next edge with the controls read after this one.

        The look-ahead lets a jittered feedback edge fall just before the reference edge it belongs
        to; the model sees a control change LOOKAHEAD_PS late.
        """
        until = edge_ps + HALF_PS + LOOKAHEAD_PS
        events = self.loop.advance(self.seconds(until), [self.seconds(edge) for edge in reference],
                                   band=values["band"] or 0, ndiv=NDIV_BY_NSEL[values["nsel"] or 0],
                                   isel=values["isel"] or 0, hold=values["hold"] != 0,
                                   sel=values["sel"] or 0, en=values["en"] == 1)
        for when, name, value in events:
            self.schedule(self.picoseconds(when), name, value)

    def bus_setup(self):
        dut = self.dut
        if self.writes:
            addr, data = self.writes.pop(0)
            dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
        else:
            dut.we.value = 0

    def compare(self, edge_ps, values):
        """Model comparator: after each cmp_clk rise, in skew mode the skew model's decision, and
        otherwise 1 when the duty lies above the ladder tap."""
        if values["skew_en"] and self.skew is not None:
            self.trace.skew_pulses += 1
            self.schedule(edge_ps + CMP_DELAY_PS, "cmp", int(self.skew.decide(edge_ps, values)))
            return
        tap = 0.40 + 0.20 * values["ladder"] / 31
        self.trace.cmp_pulses += 1
        self.schedule(edge_ps + CMP_DELAY_PS, "cmp", int(self.duty > tap))

    def value(self, name):
        signal = getattr(self.dut, name).value
        return int(signal) if signal.is_resolvable else None

    # -------------------------------------------------------------------------
    # Events
    # -------------------------------------------------------------------------
    def seconds(self, ps):
        return (ps - self.origin_ps) * 1e-12

    def picoseconds(self, seconds):
        return self.origin_ps + int(round(seconds * 1e12))

    def schedule(self, when_ps, name, value):
        if self.flags_low and name in ("wide", "wide_fb"):
            return
        if name == "fb":
            if self.jitter_ps:
                spread = self.random.gauss(0.0, self.jitter_ps / 3)
                when_ps += int(round(max(-self.jitter_ps, min(self.jitter_ps, spread))))
            heapq.heappush(self.pending, (when_ps, "fb", 1))
            heapq.heappush(self.pending, (when_ps + FB_HIGH_PS, "fb", 0))
        else:
            heapq.heappush(self.pending, (when_ps, name, value))

    async def drain(self, stop_ps):
        """Drive every pending event before `stop_ps` at its own time."""
        while self.pending and self.pending[0][0] < stop_ps:
            when, name, value = heapq.heappop(self.pending)
            now = int(get_sim_time("ps"))
            if when <= now:
                when = now + 1
            await Timer(when - now, "ps")
            getattr(self.dut, name).value = value
            if name == "fb" and value:
                self.trace.fb_edges_ps.append(when)
