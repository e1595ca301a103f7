# ------------------------------------------------------------------
# prescaler_range.py: injected lock range by bisection
# ------------------------------------------------------------------

import math

from gomlock import measure, ngspice
from gomlock.benches import prescaler as bench

RESOLUTION      = 2.5e6     # Hz at the tank
SPAN            = 0.25      # first bracket of each edge, as a share of the centre
MAX_STEPS       = 8         # bisection steps a bracket
EXTENSIONS      = 2         # brackets added past a locked outer end
STEPS_PER_CYCLE = 25        # of the injection

# The free-running read only places the brackets, so it is short
FREE_STOP  = 20e-9
FREE_START = 8e-9
FREE_TMAX  = 1 / (3e9 * 50)

# Lock is judged after SETTLE over at least PERIODS output periods, and long enough to see one
# slip of a ring that lies as far outside an edge as the probe lies from the bracket's ends.
# Near an edge the ring slips one injection cycle at Adler's beat, about sqrt(2 * h * d) for a
# ring d outside an edge h from the centre, and between slips it looks locked. The window is
# capped at the prescaler bench's 40 ns, so an edge can read a few MHz wide where the slips
# come slower than that.
SETTLE     = 6e-9
PERIODS    = measure.LOCK_PERIODS + 2
WINDOW_CAP = 40e-9


def window(frequency, centre, distance, resolution=RESOLUTION):
    """Lock window for a probe at frequency that must be told apart from distance away."""
    beat = math.sqrt(2 * abs(frequency - centre) * max(distance, resolution / 4))
    if beat == 0:
        return WINDOW_CAP
    return min(max(PERIODS * bench.RATIO / frequency, 1 / beat), WINDOW_CAP)


class RangeError(ngspice.SimulationError):
    pass


# ---------------------------------------------------------------- deck

def circuit(ctx, temp):
    """The prescaler bench's deck (bias, prescaler, mmd and its load, 200 ohm injection) at temp."""
    lines = bench.circuit(ctx, False)
    if not lines[1].startswith(".include"):
        raise RangeError("the prescaler bench's deck no longer starts with its model header")
    return lines[:2] + [f".temp {temp:g}"] + lines[2:]


def label(temp):
    return f"{'m' if temp < 0 else ''}{abs(temp):g}"


class Probe:
    """Transients of one trim code at one temperature, a batch to an ngspice process."""

    def __init__(self, ctx, code, temp):
        if code not in range(bench.CODES):
            raise RangeError(f"trim code {code} is not one of 0 to {bench.CODES - 1}")
        self.ctx = ctx
        self.code = code
        self.folder = ctx["folder"] / f"lock_range_{label(temp)}_code{code}"
        self.lines = circuit(ctx, temp)
        self.level = ctx["vdd"] / 2
        self.batches = 0
        if not math.isfinite(self.level):
            raise RangeError("the corner's supply is not known")

    def settings(self, enable, amplitude, frequency):
        b2, b1, b0 = bench.bits(self.code)
        return [f"alterparam b2={b2}", f"alterparam b1={b1}", f"alterparam b0={b0}", f"alterparam en={enable}",
                f"alterparam amp={amplitude}", f"alterparam finj={frequency:.9e}", "reset"]

    def run(self, control):
        name = f"range_batch{self.batches}"
        self.batches += 1
        ngspice.run(ngspice.deck(self.lines, control), self.folder, name)

    def free_running(self):
        """Ring frequency with the injection devices biased and no injection."""
        control = self.settings(1, 0, 2.4e9) + [f"tran {FREE_TMAX / 4:.4g} {FREE_STOP:.4g} 0 {FREE_TMAX:.4g}",
                                                 "wrdata free.txt v(clk600)"]
        self.run(control)
        table = ngspice.read_table(self.folder / "free.txt")
        try:
            return measure.frequency(table["time"], table["v(clk600)"], self.level, FREE_START)
        except ValueError as problem:
            raise RangeError(f"trim code {self.code}: ring does not run free ({problem})") from None

    def locked(self, frequencies, windows):
        """Lock flag at each injection frequency, one ngspice process for the batch."""
        control = []
        for index, (frequency, length) in enumerate(zip(frequencies, windows)):
            tmax = 1 / (STEPS_PER_CYCLE * frequency)
            stop = SETTLE + length
            control += self.settings(1, bench.AMPLITUDE, frequency)
            control += [f"tran {tmax / 4:.4g} {stop:.6g} 0 {tmax:.4g}", f"wrdata probe{index}.txt v(clk600)"]
        self.run(control)

        flags = []
        for index, frequency in enumerate(frequencies):
            table = ngspice.read_table(self.folder / f"probe{index}.txt")
            try:
                flags.append(measure.locked(table["time"], table["v(clk600)"], frequency, bench.RATIO, SETTLE,
                                            level=self.level))
            except ValueError:
                flags.append(False)     # too few output edges: the ring stalled
        return flags


# ---------------------------------------------------------------- bisection

class Edge:
    """Bracket of one edge: inner locked, outer unlocked, either possibly not simulated yet."""

    def __init__(self, name, inner, outer, width, resolution=RESOLUTION):
        self.name = name
        self.resolution = resolution
        self.inner = inner
        self.outer = outer
        self.width = width
        self.extensions = 0
        self.steps = 0

    def closed(self):
        return abs(self.outer - self.inner) <= self.resolution

    def wanted(self, known):
        """Frequencies to simulate next, each with the distance that its flag must resolve."""
        if not self.closed():
            if self.steps >= MAX_STEPS:
                raise RangeError(f"{self.name} edge still {abs(self.outer - self.inner) / 1e6:.2f} MHz wide "
                                 f"after {MAX_STEPS} steps")
            return [((self.inner + self.outer) / 2, abs(self.outer - self.inner) / 2)]
        return [(end, self.resolution) for end in (self.inner, self.outer) if end not in known]

    def update(self, known):
        if not self.closed():
            middle = (self.inner + self.outer) / 2
            self.steps += 1
            if known[middle]:
                self.inner = middle
            else:
                self.outer = middle
            return
        if self.inner in known and not known[self.inner]:
            raise RangeError(f"the ring does not lock at {self.inner / 1e9:.4f} GHz, the {self.name} edge's inner end")

        # the outer end locks: the range reaches past the bracket, so a new one starts there
        if self.outer in known and known[self.outer]:
            if self.extensions >= EXTENSIONS:
                raise RangeError(f"{self.name} edge still locked at {self.outer / 1e9:.4f} GHz "
                                 f"after {EXTENSIONS} extensions")
            self.extensions += 1
            self.steps = 0
            self.inner, self.outer = self.outer, self.outer + math.copysign(self.width, self.outer - self.inner)

    def done(self, known):
        return self.closed() and known.get(self.inner) is True and known.get(self.outer) is False


def lock_range(ctx, trim_code, temp, resolution=RESOLUTION, ring_hz=None):
    """Lowest and highest injection frequency (Hz at the tank) at which the prescaler stays
    locked, with trim_code at temp, at the corner of ctx's model header. The edges are locked
    frequencies within resolution of an unlocked one, so the range never reads wider than the
    ring's own. ring_hz, the free-running ring's rate where already known, places the first
    brackets in place of a run of its own."""
    probe = Probe(ctx, trim_code, temp)
    if ring_hz is None:
        ring_hz = probe.free_running()
    elif not (isinstance(ring_hz, (int, float)) and math.isfinite(ring_hz) and ring_hz > 0):
        raise RangeError(f"free-running ring rate {ring_hz!r} is not a positive number")
    centre = bench.RATIO * ring_hz
    width = min(SPAN * centre, resolution * 2 ** MAX_STEPS)

    edges = [Edge("low", centre, centre - width, width, resolution),
             Edge("high", centre, centre + width, width, resolution)]
    known = {}
    rounds = (MAX_STEPS + 1) * (EXTENSIONS + 1) + 1
    for _ in range(rounds):
        if all(edge.done(known) for edge in edges):
            return edges[0].inner, edges[1].inner
        wanted = {}
        for edge in edges:
            for frequency, distance in edge.wanted(known):
                wanted[frequency] = min(distance, wanted.get(frequency, distance))
        if wanted:
            windows = [window(frequency, centre, distance, resolution) for frequency, distance in wanted.items()]
            known.update(zip(wanted, probe.locked(list(wanted), windows)))
        for edge in edges:
            edge.update(known)
    raise RangeError(f"trim code {trim_code} at {temp:g} C: edges not found in {rounds} rounds")
