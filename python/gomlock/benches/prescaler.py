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
REACH      = 0.30           # first probe on each side, as a share of the centre
EXTEND     = 0.15           # outward again while the first probe still locks
EXTENSIONS = 2
FULL_RUNS  = 10             # full lock tests on each edge before the search gives up
SHORT_RUNS = 4
SOFT_WIDTH = 30e6           # short probes stop once their bracket is this narrow
SECANT_CAP = 2              # a secant jumps at most this many times as far as Adler's relation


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
              ".option method=trap",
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

    # the code nearest the target, as the logic keeps the nearer of a code and its neighbour
    code = int(np.argmin(np.abs(np.array(frequencies) - F_CLK)))
    return code, np.array(frequencies), powers[code]


# ---------------------------------------------------------------- lock edges

def lock_test(time, clk, f_inj, start, level):
    """The lock verdict over the window after start, and the mean output frequency there (NaN
    with under three output edges)."""
    try:
        flag = measure.locked(time, clk, f_inj, RATIO, start, level=level)
    except ValueError:
        flag = False                        # too few output edges: the ring stalled or runs slow
    try:
        output = measure.frequency(time, clk, level, start)
    except ValueError:
        output = float("nan")
    return flag, output


def edge_estimate(f_inj, f_out, centre):
    """Lock edge from one unlocked point, by Adler's relation: the beat between the injection and
    RATIO times the output is sqrt(offset^2 - half range^2). None where the beat is not below the offset."""
    values = np.array([f_inj, f_out, centre], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"edge estimate needs positive frequencies, got {values}")
    return adler_edge(f_inj, abs(f_inj - RATIO * f_out), centre)


def adler_edge(f_inj, beat, centre):
    offset = f_inj - centre
    if beat >= abs(offset):
        return None
    return centre + math.copysign(math.sqrt(offset ** 2 - beat ** 2), offset)


def secant_estimate(first, second):
    """Lock edge from two unlocked points (f_inj, beat) on one side: where the line through their
    squared beats meets zero. Near an edge the squared beat is linear in the injection, whatever
    the centre, and for points outside a convex curve the zero falls on the unlocked side. None
    when the points give no slope."""
    (f_first, beat_first), (f_second, beat_second) = first, second
    values = np.array([f_first, beat_first, f_second, beat_second], dtype=float)
    if not np.all(np.isfinite(values)) or f_first <= 0 or f_second <= 0:
        raise ValueError(f"secant estimate needs finite frequencies, got {values}")
    rise = beat_second ** 2 - beat_first ** 2
    if rise == 0 or f_first == f_second:
        return None
    return f_first - beat_first ** 2 * (f_second - f_first) / rise


class EdgeSearch:
    """One lock edge, found by full lock tests to within RESOLUTION. Short probes first narrow a
    soft bracket, the beat of each unlocked point places the next run, and bisection finishes.
    Only full tests set the edge. side is -1 for the low edge and +1 for the high edge."""

    def __init__(self, side, centre, resolution=RESOLUTION, full_runs=FULL_RUNS):
        if side not in (-1, 1):
            raise ValueError(f"side must be -1 or +1, got {side}")
        if not (np.isfinite(centre) and centre > 0 and np.isfinite(resolution) and resolution > 0):
            raise ValueError("centre and resolution must be positive")
        self.side, self.centre, self.resolution, self.full_runs = side, float(centre), float(resolution), full_runs
        self.reach = centre * (1 + side * REACH)
        self.extensions = 0
        self.estimate = None
        self.soft_in = self.centre
        self.soft_out = None
        self.inside = None
        self.outside = None
        self.misses = 0
        self.locks = 0
        self.beats = []
        self.tests = []

    def outward(self, a, b):
        """True when a lies farther from the centre than b on this side."""
        return self.side * (a - b) > 0

    def nearer(self, a, b):
        return b if self.outward(a, b) else a

    def farther(self, a, b):
        return a if self.outward(a, b) else b

    def done(self):
        return (self.inside is not None and self.outside is not None
                and abs(self.outside - self.inside) <= self.resolution * (1 + 1e-9))

    def short_stage(self):
        if any(test[2] for test in self.tests):
            return False
        if self.soft_out is None:
            return True
        shorts = len(self.tests)
        return shorts < SHORT_RUNS and abs(self.soft_out - self.soft_in) > SOFT_WIDTH

    def inside_soft(self, frequency):
        """frequency if it lies inside the soft bracket with a margin, else the bracket's middle."""
        margin = self.resolution / 2
        if (frequency is not None and self.outward(frequency, self.soft_in + self.side * margin)
                and self.outward(self.soft_out - self.side * margin, frequency)):
            return frequency
        return (self.soft_in + self.soft_out) / 2

    def next(self):
        """(frequency, full) of the next run."""
        if self.done():
            raise ValueError("the edge is already bracketed")
        if self.short_stage():
            if self.soft_out is None:
                return self.reach, False
            aim = None if self.estimate is None else self.estimate - self.side * SOFT_WIDTH / 2
            return self.inside_soft(aim), False
        if len([test for test in self.tests if test[2]]) >= self.full_runs:
            raise ngspice.SimulationError(f"lock edge not bracketed within {self.full_runs} full tests: "
                                          f"locked at {self.inside}, unlocked at {self.outside}")
        step = self.resolution / 2
        guess = None if self.estimate is None else self.estimate - self.side * step
        if self.inside is None and self.outside is None:
            frequency = self.inside_soft(guess)
        elif self.inside is None:
            # A short probe's lock that the full tests have reached no longer bounds the walk. Such
            # a probe errs only near the edge, so the doubling step starts again from its first length.
            if self.soft_in != self.centre and not self.outward(self.outside, self.soft_in + self.side * step):
                self.soft_in = self.centre
                self.misses = 1
            # the nearer of the beat's guess and a doubling step, so that a guess stuck near the
            # unlocked side still makes progress
            frequency = self.outside - self.side * step * 2 ** self.misses
            if guess is not None and self.outward(self.outside, guess):
                frequency = self.nearer(frequency, guess)
            # A short probe's lock in the way gets a full test of its own. Halving the distance to
            # it costs a full test each time and never reaches it.
            if not self.outward(frequency, self.soft_in):
                frequency = (self.centre + self.outside) / 2 if self.soft_in == self.centre else self.soft_in
        elif self.outside is None:
            if self.soft_out is not None and not self.outward(self.soft_out, self.inside + self.side * step):
                self.soft_out = None
                self.locks = 1
            # A doubling step, and once two steps have still locked, at least halfway to a short
            # probe's unlock. That unlock gets a full test of its own once the walk comes within a
            # resolution of it.
            frequency = self.inside + self.side * self.resolution * 2 ** (self.locks - 1)
            if self.soft_out is not None:
                if self.locks >= 3:
                    frequency = self.farther(frequency, (self.inside + self.soft_out) / 2)
                if not self.outward(self.soft_out, frequency + self.side * self.resolution):
                    frequency = self.soft_out
        else:
            frequency = (self.inside + self.outside) / 2
        if not self.outward(frequency, self.centre):
            raise ngspice.SimulationError(f"the search for the {'high' if self.side > 0 else 'low'} edge "
                                          f"reached the centre {self.centre:g} Hz with no lock")
        return frequency, True

    def plausible(self, line, near):
        """True when a secant's zero lies between the nearest unlocked point and the centre, and
        no more than SECANT_CAP times as far from that point as Adler's relation puts the edge."""
        if not (self.outward(near[0], line) and self.outward(line, self.centre)):
            return False
        single = adler_edge(near[0], near[1], self.centre)
        return single is None or abs(line - near[0]) <= SECANT_CAP * abs(single - near[0])

    def record(self, frequency, full, flag, f_out):
        """Take the verdict of one run; f_out is the mean output frequency (NaN if unknown)."""
        frequency = float(frequency)
        self.tests.append((frequency, bool(flag), bool(full)))
        if not flag and np.isfinite(f_out) and f_out > 0:
            estimate = edge_estimate(frequency, f_out, self.centre)
            self.beats.append((frequency, abs(frequency - RATIO * f_out)))
            if len(self.beats) >= 2:
                near, far = sorted(self.beats, key=lambda pair: self.side * pair[0])[:2]
                line = secant_estimate(near, far)
                if line is not None and self.plausible(line, near):
                    estimate = line
            if estimate is not None:
                self.estimate = estimate

        if not full:
            if self.soft_out is None and flag:
                self.extensions += 1
                if self.extensions > EXTENSIONS:
                    raise measure.RangeNotBounded(f"still locked at {frequency:g} Hz, the end of the search")
                self.soft_in = frequency
                self.reach = self.centre * (1 + self.side * (REACH + EXTEND * self.extensions))
            elif flag:
                self.soft_in = self.farther(self.soft_in, frequency)
            else:
                self.soft_out = frequency if self.soft_out is None else self.nearer(self.soft_out, frequency)
            return

        if flag:
            if self.outside is not None and not self.outward(self.outside, frequency):
                raise ngspice.SimulationError(f"locked at {frequency:g} Hz beyond an unlocked {self.outside:g} Hz")
            self.inside = frequency if self.inside is None else self.farther(self.inside, frequency)
            self.soft_in = self.farther(self.soft_in, frequency)
            self.locks += 1
        else:
            if self.inside is not None and not self.outward(frequency, self.inside):
                raise ngspice.SimulationError(f"unlocked at {frequency:g} Hz inside a locked {self.inside:g} Hz")
            self.outside = frequency if self.outside is None else self.nearer(self.outside, frequency)
            self.soft_out = self.nearer(self.soft_out, frequency) if self.soft_out is not None else frequency
            self.misses += 1


def lock_edges(ctx, code, centre, temp_code):
    """Low and high lock edges by full lock tests, and the free-running ring at the corner's
    temperature, which rides in the first deck."""
    searches = [EdgeSearch(-1, centre), EdgeSearch(1, centre)]
    level = ctx["vdd"] / 2
    f_hot = None
    for round_index in range(2 + 2 * FULL_RUNS + EXTENSIONS):
        pending = [search for search in searches if not search.done()]
        if not pending:
            break
        control, runs = [], []
        if f_hot is None:
            control += free_point(temp_code, "free")
        for index, search in enumerate(pending):
            frequency, full = search.next()
            name = f"lock{round_index}_{index}"
            control += lock_point(code, frequency, full, name)
            runs.append((search, frequency, full, name))
        ngspice.run(ngspice.deck(circuit(ctx, False), control), ctx["folder"], f"prescaler_lock{round_index}")

        if f_hot is None:
            f_hot, _ = free_figures(ctx, "free")
        for search, frequency, full, name in runs:
            time, clk, _, _ = waveform(ctx, name)
            start = LOCK_SETTLE if full else PROBE_SETTLE
            flag, f_out = lock_test(time, clk, frequency, start, level)
            search.record(frequency, full, flag, f_out)
    if not all(search.done() for search in searches):
        raise ngspice.SimulationError("lock edges not bracketed within the run count")
    return searches[0], searches[1], f_hot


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

    low, high, f_hot = lock_edges(ctx, code, centre, code)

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
