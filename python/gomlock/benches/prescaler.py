# ------------------------------------------------------------------
# prescaler.py: trim at 27 C, then lock range at the corner
# ------------------------------------------------------------------

import math
import resource
import sys

import numpy as np

from gomlock import measure, ngspice

F_CLK      = 600e6          # clk600 target
RATIO      = 4
DIVIDE     = 6              # mmd setting during trim, p[1:0] = 2'b10
CODES      = 8
TRIM_TEMP  = 27

AMPLITUDE  = 0.4            # V per side, 0.8 Vpp
SOURCE     = 200            # ohm per side
TANK_CM    = 0.9
STEPS      = 50             # time steps a cycle of the fastest signal

# free-running ring: the start from the kick varies by several ns with the step, so the count
# begins well after it
FREE_STOP  = 48e-9
FREE_START = 28e-9
FREE_STEPS = 100            # a 600 MHz cycle; the frequency moves 0.1 % between 50 and 100

# full lock test, and the shorter probe that only guides the search
LOCK_SETTLE  = 15e-9
LOCK_WINDOW  = 40e-9
PROBE_SETTLE = 12e-9
PROBE_WINDOW = 25e-9

RESOLUTION = 2.5e6          # Hz at the injection
REACH      = 0.20           # first probe on each side, as a share of the centre
EXTEND     = 0.10           # outward again while that probe still locks
EXTENSIONS = 2
NEAR       = 35e6           # an unlocked point this close to the estimate is enough to aim full tests
OUTSET     = 25e6           # a second probe goes this far outside the estimate
SHORT_RUNS = 4              # probes on each edge
AIM        = 0.5            # first full test outside the estimate, in resolutions
FULL_RUNS  = 10             # full lock tests on each edge before the search gives up


# ---------------------------------------------------------------- decks

def bits(code):
    return [(code >> index) & 1 for index in (2, 1, 0)]


def circuit(ctx, trim_temp, cells=()):
    """Bias cell, prescaler and mmd, with the injection from a 200 ohm source per side. cells are
    netlists to include beside the bench's own, for the blocks that it does not hand over."""
    lines = [f"* prescaler bench, corner {ctx['corner']}",
             f".include {ctx['header']}"]
    if trim_temp:
        lines.append(f".temp {TRIM_TEMP}")
    lines += [f".include {ctx['netlist']}"] + [f".include {path}" for path in cells]
    lines += [
              ".option method=trap klu",
              ".param b2=0 b1=0 b0=0 en=0 amp=0 finj=2.4g",
              "",
              "* supplies and controls",
              "vdd     vdd     0  {vdd}",
              "vpsc    vdd_psc 0  {vdd}",
              "vbiasen bias_en 0  {vdd}",
              "vinjen  inj_en  0  {en*vdd}",
              "vtrim2  trim2   0  {b2*vdd}",
              "vtrim1  trim1   0  {b1*vdd}",
              "vtrim0  trim0   0  {b0*vdd}",
              "vp1     p1      0  {vdd}",
              "vp0     p0      0  0",
              "",
              "* bias cell, other outputs into their blocks' diode-connected inputs",
              "xbias bias_en iref_cp iref_vco iref_div iref_psc vdd 0 bias",
              "xcpin  iref_cp  iref_cp  0   0   sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1",
              "xdivin iref_div iref_div 0   0   sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 "
              "nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1",
              "xvcoin iref_vco iref_vco vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 "
              "nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1",
              "",
              "* injection, antiphase sines at the tank common mode",
              f"vinjp src_p 0 dc {TANK_CM} sin({TANK_CM} {{amp}} {{finj}})",
              f"vinjn src_n 0 dc {TANK_CM} sin({TANK_CM} {{-amp}} {{finj}})",
              f"rinjp src_p inj_p {SOURCE}",
              f"rinjn src_n inj_n {SOURCE}",
              "",
              "* prescaler, mmd at divide-by-6, a flip-flop clock input as the mmd load",
              "xpsc inj_p inj_n inj_en trim2 trim1 trim0 iref_psc clk600 vdd_psc 0 prescaler",
              "xmmd clk600 p1 p0 fb_clk vdd 0 mmd",
              "xpfd fb_clk 0 0 vdd vdd fb_b sky130_fd_sc_hd__inv_1",
              "",
              "* start-up kick into one ring node, 30 uA for 0.3 ns",
              "ikick xpsc.o1p 0 pulse(0 30u 0.1n 0.1n 0.1n 0.3n)"]
    return lines


def point(settings, stop, step, name):
    """Control lines for one transient with the given parameters."""
    lines = [f"alterparam {key}={value}" for key, value in settings.items()]
    lines += ["reset", f"tran {step / 4:.4g} {stop:.6g} 0 {step:.4g}",
              f"wrdata {name}.txt v(clk600) v(fb_clk) i(vpsc)"]
    return lines


def free_point(code, name):
    b2, b1, b0 = bits(code)
    return point({"b2": b2, "b1": b1, "b0": b0, "en": 0, "amp": 0}, FREE_STOP, 1 / (F_CLK * FREE_STEPS), name)


def lock_point(code, frequency, full, name):
    b2, b1, b0 = bits(code)
    stop = LOCK_SETTLE + LOCK_WINDOW if full else PROBE_SETTLE + PROBE_WINDOW
    return point({"b2": b2, "b1": b1, "b0": b0, "en": 1, "amp": AMPLITUDE, "finj": f"{frequency:.6e}"},
                 stop, 1 / (frequency * STEPS), name)


def waveform(ctx, name):
    table = ngspice.read_table(ctx["folder"] / f"{name}.txt")
    return table["time"], table["v(clk600)"], table["v(fb_clk)"], -table["i(vpsc)"]


def free_figures(ctx, name):
    """Ring frequency and supply power after the start, and a check that the mmd divides by 6."""
    time, clk, fb, current = waveform(ctx, name)
    level = ctx["vdd"] / 2
    f_clk = measure.frequency(time, clk, level, FREE_START)
    clk_edges = measure.edges(time, clk, level)
    fb_edges = measure.edges(time, fb, level)
    if clk_edges.size:
        fb_edges = fb_edges[(fb_edges >= FREE_START / 2) & (fb_edges <= clk_edges[-1])]
    try:
        counts = measure.cycle_counts(clk_edges, fb_edges)
    except ValueError as error:
        raise ngspice.SimulationError(f"{name}: fb_clk against clk600: {error}") from None
    if np.any(counts != DIVIDE):
        raise ngspice.SimulationError(f"{name}: clk600 cycles between fb_clk edges {list(counts)}, not {DIVIDE}")
    after = time >= FREE_START
    power = ctx["vdd"] * np.trapezoid(current[after], time[after]) / (time[after][-1] - time[after][0])
    return f_clk, power


# ---------------------------------------------------------------- trim at 27 C

def check_rising(frequencies):
    """Fail unless the ring's rate rises with the trim code, which the logic's search and the
    shorter trim of the prescaler-alone bench both rely on. frequencies maps code to Hz."""
    codes = sorted(frequencies)
    values = np.array([frequencies[code] for code in codes])
    if np.any(np.diff(values) <= 0):
        listing = ", ".join(f"{code}: {frequencies[code] / 1e6:.1f}" for code in codes)
        raise ngspice.SimulationError(f"ring rate does not rise with the trim code (MHz by code: {listing})")


def trim(ctx, cells=()):
    control = []
    for code in range(CODES):
        control += free_point(code, f"trim{code}")
    ngspice.run(ngspice.deck(circuit(ctx, True, cells), control), ctx["folder"], "prescaler_trim")

    frequencies, powers = [], []
    for code in range(CODES):
        f_clk, power = free_figures(ctx, f"trim{code}")
        frequencies.append(f_clk)
        powers.append(power)
    check_rising(dict(enumerate(frequencies)))

    # the code nearest the target, as the logic keeps the nearer of a code and its neighbour
    code = int(np.argmin(np.abs(np.array(frequencies) - F_CLK)))
    return code, np.array(frequencies), powers[code]


# ---------------------------------------------------------------- lock test

def beat(time, clk, f_inj, start, level):
    """Beat between the injection and RATIO times the output after start, timed over whole beat
    cycles. NaN when the window holds less than one cycle, or fewer than three output edges."""
    found = measure.edges(time, clk, level)
    found = found[found >= start]
    if found.size < 3:
        return float("nan")

    # output phase against the injection, in injection cycles
    phase = (found - found[0]) * f_inj - RATIO * np.arange(found.size)
    cycles = int(np.floor(abs(phase[-1])))
    if cycles < 1:
        return float("nan")

    # time of the last whole cycle, interpolated between output edges
    target = math.copysign(cycles, phase[-1])
    after = int(np.nonzero(np.sign(target) * (phase - target) >= 0)[0][0])
    before = after - 1
    fraction = (target - phase[before]) / (phase[after] - phase[before])
    end = found[before] + fraction * (found[after] - found[before])
    return float(cycles / (end - found[0]))


def lock_test(time, clk, f_inj, start, level):
    """The lock verdict over the window after start, and the beat there (NaN if not timed)."""
    try:
        flag = measure.locked(time, clk, f_inj, RATIO, start, level=level)
    except ValueError:
        flag = False                        # too few output edges: the ring stalled or runs slow
    return flag, (float("nan") if flag else beat(time, clk, f_inj, start, level))


# ---------------------------------------------------------------- edge estimates

def adler_edge(f_inj, beat_hz, centre):
    """Lock edge from one unlocked point and the range centre, by Adler's relation: the beat is
    sqrt(offset^2 - half range^2). None where the beat is not below the offset."""
    values = np.array([f_inj, beat_hz, centre], dtype=float)
    if not np.all(np.isfinite(values)) or f_inj <= 0 or centre <= 0 or beat_hz < 0:
        raise ValueError(f"edge estimate needs positive frequencies, got {values}")
    offset = f_inj - centre
    if beat_hz >= abs(offset):
        return None
    return centre + math.copysign(math.sqrt(offset ** 2 - beat_hz ** 2), offset)


def fitted_edge(first, second, side):
    """Lock edge from two unlocked points (f_inj, beat) on one side, by Adler's relation with the
    centre and half range both fitted. None where the points admit no such range."""
    (f_first, b_first), (f_second, b_second) = first, second
    values = np.array([f_first, b_first, f_second, b_second], dtype=float)
    if not np.all(np.isfinite(values)) or f_first <= 0 or f_second <= 0:
        raise ValueError(f"edge fit needs finite frequencies, got {values}")
    if f_first == f_second:
        return None

    # beat^2 = (f - centre)^2 - half^2 is linear in centre and in centre^2 - half^2
    centre = ((f_first ** 2 - f_second ** 2) - (b_first ** 2 - b_second ** 2)) / (2 * (f_first - f_second))
    half_squared = (f_first - centre) ** 2 - b_first ** 2
    if half_squared <= 0:
        return None
    return centre + side * math.sqrt(half_squared)


# ---------------------------------------------------------------- edge search

class EdgeSearch:
    """One lock edge, bracketed by full lock tests to within RESOLUTION. Short probes find an
    unlocked point near the edge, and the beats of unlocked points place the full tests. Only
    full tests bound the edge. side is -1 for the low edge and +1 for the high edge."""

    def __init__(self, side, centre, resolution=RESOLUTION, full_runs=FULL_RUNS):
        if side not in (-1, 1):
            raise ValueError(f"side must be -1 or +1, got {side}")
        if not (np.isfinite(centre) and centre > 0 and np.isfinite(resolution) and resolution > 0):
            raise ValueError("centre and resolution must be positive")
        self.side, self.centre, self.resolution, self.full_runs = side, float(centre), float(resolution), full_runs
        self.extensions = 0
        self.soft_in = None
        self.soft_out = None
        self.inside = None
        self.outside = None
        self.stuck = 0
        self.beats = []
        self.tests = []

    # ------------------------------------------------ ordering along the side

    def outward(self, a, b):
        """True when a lies farther from the centre than b on this side."""
        return self.side * (a - b) > 0

    def nearer(self, a, b):
        if a is None or b is None:
            return b if a is None else a
        return b if self.outward(a, b) else a

    def farther(self, a, b):
        if a is None or b is None:
            return b if a is None else a
        return a if self.outward(a, b) else b

    def distance(self, a, b):
        return abs(a - b)

    # ------------------------------------------------ state

    def done(self):
        return (self.inside is not None and self.outside is not None
                and abs(self.outside - self.inside) <= self.resolution * (1 + 1e-9))

    def full_count(self):
        return sum(1 for test in self.tests if test[2])

    def estimate(self):
        """Edge from the unlocked points nearest the centre, or None. An unlocked point that shows
        less than one beat cycle lies within a few MHz of the edge and is taken as it stands.
        Otherwise the estimate comes from their beats and must lie between the centre and the
        nearest unlocked point."""
        unlocked = [test[0] for test in self.tests if not test[1]]
        if not unlocked:
            return None
        nearest = min(unlocked, key=lambda f: self.side * f)
        points = sorted(self.beats, key=lambda pair: self.side * pair[0])
        if not points or self.outward(points[0][0], nearest):
            return nearest
        near = points[0][0]

        def fits(edge):
            return edge is not None and self.outward(near, edge) and self.outward(edge, self.centre)

        if len(points) >= 2:
            edge = fitted_edge(points[0], points[1], self.side)
            if fits(edge):
                return edge
        edge = adler_edge(points[0][0], points[0][1], self.centre)
        return edge if fits(edge) else None

    def nearest_beat(self):
        return min((pair[0] for pair in self.beats), key=lambda f: self.side * f)

    def short_stage(self):
        """True while probes still have to find an unlocked point near the edge."""
        if self.full_count():
            return False
        if not self.tests:
            return True
        if len(self.tests) >= SHORT_RUNS:
            return False
        if self.soft_out is None or self.tests[-1][1]:
            return True
        edge = self.estimate()
        if edge is None:
            return True
        if not self.beats or self.outward(self.nearest_beat(), self.soft_out):
            return False                    # an unlocked probe without a beat cycle is near the edge
        return self.distance(self.nearest_beat(), edge) > NEAR

    def middle(self):
        inner = self.centre if self.soft_in is None else self.soft_in
        return (inner + self.soft_out) / 2

    def probe(self):
        """Frequency of the next probe."""
        if self.soft_out is None:
            return self.centre * (1 + self.side * (REACH + EXTEND * self.extensions))
        # A probe aimed outside the estimate locked: further out by a step that doubles, but not
        # past the middle
        if self.tests[-1][1]:
            locked = len(self.tests) - 1 - max(index for index, test in enumerate(self.tests) if not test[1])
            return self.nearer(self.soft_in + self.side * OUTSET * 2 ** locked, self.middle())
        edge = self.estimate()
        if edge is None:
            return self.middle()
        frequency = edge + self.side * OUTSET
        inner = self.centre if self.soft_in is None else self.soft_in
        if self.outward(frequency, inner) and self.outward(self.soft_out, frequency):
            return frequency
        return self.middle()

    def anchor(self):
        """Where the full tests aim: the estimate, unless a locked probe lies beyond it, then the
        farthest locked probe, or without either the middle of the probes' bracket."""
        edge = self.estimate()
        if self.soft_in is not None and (edge is None or self.outward(self.soft_in, edge)):
            return self.soft_in
        if edge is None and self.soft_out is not None:
            return self.middle()
        return edge

    # ------------------------------------------------ next run

    def next(self):
        """(frequency, full) of the next run."""
        if self.done():
            raise ValueError("the edge is already bracketed")
        if self.short_stage():
            return self.probe(), False
        if self.full_count() >= self.full_runs:
            raise ngspice.SimulationError(f"lock edge not bracketed within {self.full_runs} full tests: "
                                          f"locked at {self.inside}, unlocked at {self.outside}")

        res = self.resolution
        edge = self.anchor()
        if self.inside is None and self.outside is None:
            if edge is None:
                raise ngspice.SimulationError("no unlocked point to aim the full lock tests at")
            # On the extracted ring the full tests' edge lay up to 6 MHz outside the beats'
            # estimate (typical and fast, 125 C), so the first test goes just outside it
            frequency = edge + self.side * AIM * res
        elif self.outside is None:
            frequency = self.walk(self.inside, 1, edge)
            if self.in_way(self.soft_out, frequency, self.inside):
                frequency = self.soft_out
        elif self.inside is None:
            frequency = self.walk(self.outside, -1, edge)
            if self.in_way(self.soft_in, frequency, self.outside):
                frequency = self.soft_in
            # never onto or past the centre, where the ring runs free
            if not self.outward(frequency, self.centre):
                frequency = (self.centre + self.outside) / 2
                if self.distance(frequency, self.centre) < self.resolution / 4:
                    raise ngspice.SimulationError(f"the search for the {'high' if self.side > 0 else 'low'} "
                                                  f"edge reached the centre {self.centre:g} Hz with no lock")
        else:
            frequency = (self.inside + self.outside) / 2
        return frequency, True

    def in_way(self, probe, frequency, bound):
        """True when a probe lies between bound and the next full test, more than a resolution
        from bound. Such a probe gets a full test of its own. Nearer to bound, the closing step
        of one resolution is the better test."""
        return (probe is not None and self.distance(probe, bound) > self.resolution
                and self.distance(probe, bound) < self.distance(frequency, bound))

    def walk(self, bound, direction, edge):
        """Next full test from a one-sided bound, moving outward (direction +1) or inward (-1):
        to just beyond the estimate when that is more than a resolution away, else by one
        resolution, then by steps that double."""
        res = self.resolution
        target = None if edge is None else edge + direction * self.side * res / 2
        if target is not None and direction * self.side * (target - bound) > res:
            self.stuck = 0
            return target
        step = res * 2 ** max(self.stuck - 1, 0)
        self.stuck += 1
        return bound + direction * self.side * step

    # ------------------------------------------------ verdicts

    def record(self, frequency, full, flag, beat_hz):
        """Take the verdict of one run and its beat (NaN if not timed)."""
        frequency = float(frequency)
        self.tests.append((frequency, bool(flag), bool(full)))
        if not flag and np.isfinite(beat_hz) and beat_hz > 0:
            self.beats.append((frequency, float(beat_hz)))

        if not full:
            if flag:
                if self.soft_out is None:
                    self.extensions += 1
                    if self.extensions > EXTENSIONS:
                        raise measure.RangeNotBounded(f"still locked at {frequency:g} Hz, the end of the search")
                self.soft_in = self.farther(self.soft_in, frequency)
            else:
                self.soft_out = self.nearer(self.soft_out, frequency)
            return

        if flag:
            if self.outside is not None and not self.outward(self.outside, frequency):
                raise ngspice.SimulationError(f"locked at {frequency:g} Hz beyond an unlocked {self.outside:g} Hz")
            self.inside = self.farther(self.inside, frequency)
            # a probe that a full test contradicts no longer bounds anything
            if self.soft_out is not None and not self.outward(self.soft_out, frequency):
                self.soft_out = None
            self.soft_in = self.farther(self.soft_in, frequency)
        else:
            if self.inside is not None and not self.outward(frequency, self.inside):
                raise ngspice.SimulationError(f"unlocked at {frequency:g} Hz inside a locked {self.inside:g} Hz")
            self.outside = self.nearer(self.outside, frequency)
            if self.soft_in is not None and not self.outward(frequency, self.soft_in):
                self.soft_in = None
            self.soft_out = self.nearer(self.soft_out, frequency)


def free_running(ctx, code):
    """Ring frequency with the injection off at the corner's own temperature."""
    ngspice.run(ngspice.deck(circuit(ctx, False), free_point(code, "free")), ctx["folder"], "prescaler_free")
    f_hot, _ = free_figures(ctx, "free")
    return f_hot


def lock_edges(ctx, code, centre):
    """Low and high lock edges by full lock tests, about centre (Hz at the injection)."""
    searches = [EdgeSearch(-1, centre), EdgeSearch(1, centre)]
    level = ctx["vdd"] / 2
    for round_index in range(2 * (SHORT_RUNS + FULL_RUNS) + EXTENSIONS):
        pending = [search for search in searches if not search.done()]
        if not pending:
            break
        control, runs = [], []
        for index, search in enumerate(pending):
            frequency, full = search.next()
            name = f"lock{round_index}_{index}"
            control += lock_point(code, frequency, full, name)
            runs.append((search, frequency, full, name))
        ngspice.run(ngspice.deck(circuit(ctx, False), control), ctx["folder"], f"prescaler_lock{round_index}")

        for search, frequency, full, name in runs:
            time, clk, _, _ = waveform(ctx, name)
            start = LOCK_SETTLE if full else PROBE_SETTLE
            flag, beat_hz = lock_test(time, clk, frequency, start, level)
            search.record(frequency, full, flag, beat_hz)
    if not all(search.done() for search in searches):
        raise ngspice.SimulationError("lock edges not bracketed within the run count")
    return searches[0], searches[1]


# ---------------------------------------------------------------- main

def cpu_minutes():
    """CPU time of this process and of every simulator run that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime) / 60


def main():
    ctx = ngspice.context()
    print(f"prescaler_extracted = {ngspice.extracted(ctx['netlist'], 'prescaler')}")
    code, frequencies, power = trim(ctx)
    f_free = frequencies[code]
    centre = RATIO * f_free

    f_hot = free_running(ctx, code)
    low, high = lock_edges(ctx, code, RATIO * f_hot)

    steps = np.diff(frequencies) / frequencies[:-1] * 100
    ngspice.report("trim_code", code)
    ngspice.report("free_running_mhz", f_free / 1e6)
    ngspice.report("free_running_mid_mhz", (frequencies[3] + frequencies[4]) / 2e6)
    ngspice.report("trim_step_pct", steps.mean())
    ngspice.report("trim_range_pct", (frequencies[-1] / frequencies[0] - 1) * 100)
    ngspice.report("drift_pct", (f_hot / f_free - 1) * 100)
    ngspice.report("lock_low_ghz", low.inside / 1e9)
    ngspice.report("lock_high_ghz", high.inside / 1e9)
    ngspice.report("lock_low_bracket_mhz", abs(low.outside - low.inside) / 1e6)
    ngspice.report("lock_high_bracket_mhz", abs(high.outside - high.inside) / 1e6)
    ngspice.report("lock_runs", len(low.tests) + len(high.tests))
    ngspice.report("center_offset_pct", ((low.inside + high.inside) / 2 / centre - 1) * 100)
    ngspice.report("power_mw", power * 1e3)
    ngspice.report("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)
