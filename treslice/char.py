import argparse
import itertools
import os
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import build, liberty
from .spice import Session, library_section

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = PDK / "libs.tech/ngspice/osdi/psp103.osdi"
GENERATOR = "treslice.char"
LIBRARY = "treslice"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "treslice.limits.toml"


class CharError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def models(self):
        return f"mos_{self.process}"


def corners(limits=LIMITS):
    """The corners of the locked limits, by name."""
    try:
        entries = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read the corners of {limits}: {error}") from None
    if not entries:
        raise CharError(f"{limits} names no corner")
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            for entry in entries}


CORNERS = corners()

# five of the kit's seven index points each way, in ns and pF
SLEWS = (0.0186, 0.0966, 0.3294, 1.263, 2.5074)
LOADS = (0.001, 0.0234, 0.0648, 0.18, 0.3)
MIDDLE = (2, 2)
GRID_CORNERS = ((0, 0), (0, 4), (4, 0), (4, 4))

# a state within this share of an arc's slowest delay at a timed point counts as slowest there, so that
# twin states (I2 or I3 high under the same half adder, 0.01 to 0.3 % apart in c43_1) keep one state
TIE = 0.01
# side states that one input may keep
KEPT = 6
# steps of the search for the fewest states
MERGE_STEPS = 200000
# the corner's budget in runs: MAX_RUNS runs at the seconds a run that the four cells before c53_1 took on average
# fit in 12 minutes. The library's worst case that most_runs counts is compared with it before any run, and a
# corner stops at that worst case itself.
MAX_RUNS = 1900
RUN_SECONDS = 0.37
BUDGET_SECONDS = 12 * 60
# the step limit: the fastest output edge (20 to 80 %) at no load, as the drawn cells' tables give it, and an
# eighth of the 3 ns that each pF adds to that edge, because with a step of the whole edge the internal energy
# at the heaviest load came out up to 4 % low against the converged reference; ngspice's truncation-error
# control, held tight, shortens the step where the waveforms bend
EDGE_LEAST = 15e-12
EDGE_PER_SLEW = 0.006
STEP_PER_LOAD = 3e-9 / 8
RELTOL = 1e-5
TRTOL = 1
# the first step, as a share of the window
FIRST_STEP = 1 / 50
# the converged reference: sixty steps of the edge that the load alone allows, and reltol 1e-4
REFERENCE_STEPS = 60
REFERENCE_EDGE = 0.03e-9
REFERENCE_EDGE_PER_LOAD = 10e-9
REFERENCE_RELTOL = 1e-4
# ngspice's alter reads about 1000 characters of a vector and drops or garbles the rest without an error,
# so a longer wave goes into a deck of its own
ALTER_CHARACTERS = 800
# share of the supply within which an input must follow its source at each corner of its wave
TAKEN = 1e-3

LOW, HIGH = 0.2, 0.8
SETTLE = 0.4e-9
# the tail of an edge's window after the input ramp: the full tail, or at the inner grid points twice the
# time the outputs took at the grid's corners to come within SETTLED of their rails
FULL_TAIL = 1.5e-9
TAIL_PER_LOAD = 30e-9
TAIL_FACTOR = 2
LEAST_TAIL = 0.1e-9
SETTLED = 0.02
# share at the end of a shorter tail that the outputs must spend settled
SETTLED_END = 0.25
# inner points of a cell whose outputs do not settle in the shorter window and run again with the full tail
RERUNS = 10


@dataclass
class Cell:
    name: str
    inputs: list
    outputs: list
    functions: dict
    area: float
    netlist: Path

    def value(self, output, state):
        return int(eval(self.functions[output], {}, dict(state))) & 1


@dataclass
class Edge:
    """One output transition of one input transition: its delay and slew in s."""
    delay: float
    slew: float


@dataclass
class Arc:
    """Input to output in one sense, with the side states that make it."""
    pin: str
    output: str
    sense: str
    states: list
    chosen: list = field(default_factory=list)
    tables: dict = field(default_factory=dict)
    power: dict = field(default_factory=dict)


def check_functions(cell):
    """Every output has a function that reads alike in Python, which Verilog follows, and in Liberty."""
    if sorted(cell.functions) != sorted(cell.outputs):
        raise CharError(f"{cell.name}: functions for {', '.join(sorted(cell.functions))}, "
                        f"outputs {', '.join(sorted(cell.outputs))}")
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        state = dict(zip(cell.inputs, values))
        for output in cell.outputs:
            try:
                level = liberty.function_value(cell.functions[output], state)
            except liberty.LibertyError as error:
                raise CharError(f"{cell.name}: {error}") from None
            if level != cell.value(output, state):
                raise CharError(f"{cell.name}: {output} = {cell.functions[output]} reads otherwise in Liberty, "
                                f"where ^ binds before &, at {key_text(state)}")


def side_states(cell, pin):
    others = [name for name in cell.inputs if name != pin]
    return [dict(zip(others, values)) for values in itertools.product((0, 1), repeat=len(others))]


def sense_of(cell, pin, output, side):
    low = cell.value(output, {**side, pin: 0})
    high = cell.value(output, {**side, pin: 1})
    if low == high:
        return None
    return "positive_unate" if high else "negative_unate"


def arcs_of(cell):
    """Every input to output arc, split by sense, with its side states in a fixed order."""
    arcs = []
    for output in cell.outputs:
        for pin in cell.inputs:
            groups = {}
            for side in side_states(cell, pin):
                sense = sense_of(cell, pin, output, side)
                if sense:
                    groups.setdefault(sense, []).append(side)
            for sense in ("positive_unate", "negative_unate"):
                if sense in groups:
                    arcs.append(Arc(pin, output, sense, groups[sense]))
    return arcs


def when(arc, all_states):
    """The Liberty condition of an arc whose states are not all of its pin's side states."""
    if len(arc.states) == len(all_states):
        return None
    terms = ["&".join(name if value else f"!{name}" for name, value in sorted(state.items()))
             for state in arc.states]
    return " | ".join(f"({term})" if len(terms) > 1 else term for term in terms)


# measurement
def crossing(times, values, level, rising, after, smooth=True):
    """First time after `after` that values cross level in the given sense. A smooth wave is interpolated by
    the cubic through the two steps either side, a piecewise-linear one (a source) by the straight line."""
    above = values >= level
    start = numpy.searchsorted(times, after)
    for index in range(max(start, 1), len(times)):
        if rising and above[index] and not above[index - 1] or not rising and not above[index] and above[index - 1]:
            t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
            straight = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if not smooth or index < 2 or index + 1 >= len(times):
                return straight
            return cubic_crossing(times[index - 2:index + 2], values[index - 2:index + 2], level, straight)
    return None


def cubic_crossing(times, values, level, straight):
    """The crossing of level between the middle two of four points on the cubic through them, or the straight
    estimate where the cubic does not cross there once."""
    scale = times[2] - times[1]
    shape = numpy.polyfit((times - times[1]) / scale, values - level, 3)
    low, high = 0.0, 1.0
    at_low = numpy.polyval(shape, low)
    if at_low * numpy.polyval(shape, high) > 0:
        return straight
    for _ in range(50):
        middle = (low + high) / 2
        at_middle = numpy.polyval(shape, middle)
        if at_low * at_middle <= 0:
            high = middle
        else:
            low, at_low = middle, at_middle
    return times[1] + (low + high) / 2 * scale


def edge(times, input_wave, output_wave, vdd, input_rising, output_rising, start, stop, what):
    """Delay from the input's 50 % to the output's, and the output's 20 to 80 % slew, in s."""
    source = crossing(times, input_wave, vdd / 2, input_rising, start, smooth=False)
    middle = crossing(times, output_wave, vdd / 2, output_rising, start)
    first = crossing(times, output_wave, vdd * (LOW if output_rising else HIGH), output_rising, start)
    if source is None or middle is None or first is None:
        raise CharError(f"{what}: the output does not cross 50 % before {stop * 1e9:.3f} ns")
    second = crossing(times, output_wave, vdd * (HIGH if output_rising else LOW), output_rising, first)
    if second is None or middle > stop or second > stop:
        raise CharError(f"{what}: the output does not settle within its window, which ends at {stop * 1e9:.3f} ns")
    return Edge(middle - source, second - first)


def integral(times, values, start, stop):
    inside = (times >= start) & (times <= stop)
    return float(numpy.trapezoid(values[inside], times[inside]))


def slowest(measured):
    """The key of the greatest delay; ties go to the first key in sorted order."""
    if not measured:
        raise CharError("no measured state to pick the slowest from")
    return max(sorted(measured), key=lambda key: measured[key])


def tie_floor(measured):
    """The least delay that ties with the greatest; a delay may be negative under a slow ramp."""
    if not measured:
        raise CharError("no measured state to pick the slowest from")
    if not all(numpy.isfinite(value) for value in measured.values()):
        raise CharError(f"delays {sorted(measured.values())} are not all finite")
    top = measured[slowest(measured)]
    return top - TIE * abs(top)


def tied(measured):
    """The keys within TIE of the greatest delay, slowest first."""
    floor = tie_floor(measured)
    return sorted((key for key in measured if measured[key] >= floor), key=lambda key: (-measured[key], key))


def merge(needs, most=KEPT, what="the input"):
    """The fewest states, at most `most`, that hold one state of every need, each need being the states tied for
    the slowest of one arc and edge at one point, slowest first. Among covers of that size the first found is
    kept, trying the slowest state of the most constrained need first."""
    if not needs:
        raise CharError("no arc to choose states for")
    empty = sorted(name for name, options in needs.items() if not options)
    if empty:
        raise CharError(f"no state measured for {empty[0]}")
    names = sorted(needs, key=str)
    steps = [0]

    def search(chosen, size):
        steps[0] += 1
        if steps[0] > MERGE_STEPS:
            raise CharError(f"{what}: the search for the fewest side states took more than {MERGE_STEPS} steps")
        open_needs = [name for name in names if not any(option in chosen for option in needs[name])]
        if not open_needs:
            return chosen
        if len(chosen) == size:
            return None
        first = min(open_needs, key=lambda name: len(needs[name]))
        for option in needs[first]:
            found = search(chosen + [option], size)
            if found is not None:
                return found
        return None

    for size in range(1, min(len(names), most) + 1):
        found = search([], size)
        if found is not None:
            return sorted(found)
    raise CharError(f"{what} needs more than {most} side states to hold a slowest state of every arc and edge")


def corner_candidates(measured, chosen):
    """The states of one arc and edge timed again at the grid's corners: the slowest of the chosen states and
    the slowest state that is not tied with the slowest."""
    floor = tie_floor(measured)
    order = sorted(measured, key=lambda key: (-measured[key], key))
    found = [next(key for key in order if key in chosen)]
    slower = [key for key in order if measured[key] < floor]
    if slower and slower[0] not in found:
        found.append(slower[0])
    return found


# decks
def full_tail(load_pf):
    return FULL_TAIL + TAIL_PER_LOAD * load_pf


def window(slew_ns, load_pf, tail=None):
    """Length of one edge's window in s, the ramp and a tail, by default the full one for the load."""
    return ramp(slew_ns) + (full_tail(load_pf) if tail is None else tail)


def inner_tail(settled, load_pf):
    """The tail at a load from the settling times (s after the ramp) at the lightest and heaviest load,
    straight between them, or None where that is not shorter than the full tail."""
    light, heavy = settled[0], settled[len(LOADS) - 1]
    share = (load_pf - LOADS[0]) / (LOADS[-1] - LOADS[0])
    if not 0 <= share <= 1:
        raise CharError(f"load {load_pf} pF is outside the grid")
    tail = max(LEAST_TAIL, TAIL_FACTOR * (light + (heavy - light) * share))
    return tail if tail < full_tail(load_pf) else None


class Bench:
    """One corner's ngspice session. Each cell's deck is loaded once, and between runs only its sources, its
    loads and the analysis change; the reference bench takes the converged settings of the study instead."""

    def __init__(self, session, corner, counter, reference=False):
        self.session = session
        self.corner = corner
        self.counter = counter
        self.reference = reference
        self.models = None
        self.token = object()

    def step(self, slew_ns, load_pf):
        if self.reference:
            return (REFERENCE_EDGE + REFERENCE_EDGE_PER_LOAD * load_pf) / REFERENCE_STEPS
        return EDGE_LEAST + EDGE_PER_SLEW * slew_ns * 1e-9 + STEP_PER_LOAD * load_pf

    def saved(self, cell):
        return ([f"v(in_{name})" for name in cell.inputs] + [f"v(out_{name})" for name in cell.outputs]
                + ["i(vdd)"] + [f"i(v{name})" for name in cell.inputs])

    def deck(self, cell, waves=None, load_pf=0.001):
        if self.models is None:
            self.models = library_section(MODELS, self.corner.models)
        vdd = self.corner.vdd
        options = f".options reltol={REFERENCE_RELTOL}" if self.reference else \
            f".options reltol={RELTOL} trtol={TRTOL}"
        lines = [f"* {cell.name} at {self.corner.name}", *self.models, *cell.netlist.read_text().splitlines(),
                 f".temp {self.corner.temp}", options, f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
        for name in cell.inputs:
            wave = waves[name] if waves else [(0.0, 0), (1e-9, 0)]
            lines.append(f"V{name} in_{name} 0 PWL({pwl_text(wave, vdd)})")
        lines.append(f"XDUT {' '.join(f'out_{n}' for n in cell.outputs)} "
                     f"{' '.join(f'in_{n}' for n in cell.inputs)} vdd vss {cell.name}")
        for name, load in loads_of(cell, load_pf).items():
            lines.append(f"CL{name} out_{name} 0 {load}p")
        return lines + [f".save {' '.join(self.saved(cell))}", ".end"]

    def load(self, cell):
        if self.session.tag != (self.token, cell.name):
            self.session.load(self.deck(cell), (self.token, cell.name))

    def transient(self, cell, waves, slew_ns, load_pf, stop):
        """One transient; load_pf is every output's load, or a load for each output by name."""
        self.counter.count()
        vdd = self.corner.vdd
        loads = loads_of(cell, load_pf)
        if all(len(pwl_text(wave, vdd)) <= ALTER_CHARACTERS for wave in waves.values()):
            self.load(cell)
            for name in cell.inputs:
                self.session.command(f"alter @v{name.lower()}[pwl] = [ {pwl_text(waves[name], vdd)} ]")
            for name, load in loads.items():
                self.session.command(f"alter @cl{name.lower()}[capacitance] = {load * 1e-12:.6g}")
        else:
            self.session.load(self.deck(cell, waves, load_pf))
        step = self.step(slew_ns, max(loads.values()))
        vectors = self.session.analyse(f"tran {stop * FIRST_STEP:.4g} {stop:.9g} 0 {step:.4g}",
                                       ["time"] + self.saved(cell))
        self.taken(cell, vectors, waves, load_pf)
        return vectors

    def taken(self, cell, vectors, waves, load_pf):
        """Fails where an input did not follow its new wave or a load did not take its new value."""
        vdd = self.corner.vdd
        times = vectors["time"]
        for name in cell.inputs:
            for moment, level in waves[name]:
                if moment > times[-1] * (1 + 1e-6):
                    raise CharError(f"{cell.name}: the run ended at {times[-1] * 1e9:.4g} ns, before the corner of "
                                    f"input {name}'s wave at {moment * 1e9:.4g} ns")
                seen = float(numpy.interp(moment, times, vectors[f"v(in_{name})"]))
                if abs(seen - level * vdd) > TAKEN * vdd:
                    raise CharError(f"{cell.name}: input {name} is at {seen:.4g} V at {moment * 1e9:.4g} ns, "
                                    f"where its source should be at {level * vdd:.4g} V")
        for name, load in loads_of(cell, load_pf).items():
            value = self.session.value(f"@cl{name.lower()}[capacitance]")
            if abs(value - load * 1e-12) > 1e-6 * load * 1e-12:
                raise CharError(f"{cell.name}: the load of {name} is {value * 1e12:.6g} pF, not {load:.6g} pF")

    def leakage(self, cell, state):
        # an op keeps the DC value that the last alter gave, so every point sets each input itself
        self.counter.count()
        self.load(cell)
        vdd = self.corner.vdd
        for name in cell.inputs:
            self.session.command(f"alter @v{name.lower()}[dc] = {state[name] * vdd}")
        found = self.session.analyse("op", [f"v(in_{name})" for name in cell.inputs] + ["i(vdd)"])
        for name in cell.inputs:
            if abs(found[f"v(in_{name})"][0] - state[name] * vdd) > TAKEN * vdd:
                raise CharError(f"{cell.name}: input {name} is at {found[f'v(in_{name})'][0]:.4g} V in the "
                                f"operating point of {key_text(state)}")
        return -found["i(vdd)"][0] * vdd


def loads_of(cell, load_pf):
    """Each output's load in pF, from one load for all of them or from a load for each by name."""
    if not isinstance(load_pf, dict):
        return {name: load_pf for name in cell.outputs}
    if sorted(load_pf) != sorted(cell.outputs):
        raise CharError(f"{cell.name}: loads for {', '.join(sorted(load_pf)) or 'no output'}, "
                        f"outputs {', '.join(sorted(cell.outputs))}")
    if not all(isinstance(load, (int, float)) and 0 < load for load in load_pf.values()):
        raise CharError(f"{cell.name}: loads {load_pf} are not all positive numbers of pF")
    return {name: float(load_pf[name]) for name in cell.outputs}


def pwl_text(wave, vdd):
    return " ".join(f"{moment:.9g} {level * vdd:.6g}" for moment, level in wave)


class Counter:
    def __init__(self, limit):
        self.limit = limit
        self.runs = 0

    def count(self):
        if self.runs >= self.limit:
            raise CharError(f"more than {self.limit} runs in one corner, the cells' worst case that most_runs counts")
        self.runs += 1


def most_runs(cell):
    """Runs of a cell at the most: leakage, search, and for each input its kept states at every grid point and
    the other states timed at the grid's corners, which are the first merge's and one for each arc and edge
    of more than one state, and the points run again with the full tail."""
    inner = len(SLEWS) * len(LOADS) - len(GRID_CORNERS)
    runs = 2 ** len(cell.inputs) + len(cell.inputs) + RERUNS
    arcs = arcs_of(cell)
    for pin in cell.inputs:
        states = len(side_states(cell, pin))
        edges = 2 * sum(1 for arc in arcs if arc.pin == pin and len(arc.states) > 1)
        runs += min(states, KEPT) * inner + min(states, KEPT + edges) * len(GRID_CORNERS)
    return runs


def worst_case(cells):
    """The cells' runs in one corner at the most, and a sentence that lists them."""
    most = {cell.name: most_runs(cell) for cell in cells}
    total = sum(most.values())
    listing = ", ".join(f"{name} {count}" for name, count in most.items())
    return total, f"the cells can take {total} runs in one corner ({listing})"


def check_run_limit(cells, limit):
    """Fails before any run where the cells could take more runs than the limit."""
    total, text = worst_case(cells)
    if total > limit:
        raise CharError(f"{text}, more than the limit of {limit}")


def budget(cells, limit=MAX_RUNS):
    """The cells' worst case of runs in one corner, and a line comparing it with the budget's runs."""
    total, text = worst_case(cells)
    if total > limit:
        return total, (f"{text}, over the budget of {limit} (12 minutes at {RUN_SECONDS} s a run), which "
                       f"signoff/pending holds open as budget:characterisation")
    return total, f"{text}, within the budget of {limit}"


def ramp(slew_ns):
    return slew_ns / (HIGH - LOW) * 1e-9


def pulse_waves(cell, pin, side, slew_ns, load_pf, tail=None):
    """The pin rises and falls once under one side state: waves, the two edge windows and the end."""
    full = ramp(slew_ns)
    span = window(slew_ns, load_pf, tail)
    rise = SETTLE
    fall = rise + span
    stop = fall + span
    waves = {name: [(0.0, value), (stop, value)] for name, value in side.items()}
    waves[pin] = [(0.0, 0), (rise, 0), (rise + full, 1), (fall, 1), (fall + full, 0), (stop, 0)]
    return waves, ((rise, fall), (fall, stop)), stop


def search_waves(cell, pin, states, slew_ns, load_pf):
    """One long transient: each side state in turn, the pin rising and falling under it."""
    full = ramp(slew_ns)
    span = window(slew_ns, load_pf)
    waves = {name: [(0.0, states[0][name])] for name in states[0]}
    waves[pin] = [(0.0, 0)]
    windows = []
    now = 0.0
    for state in states:
        for name, value in state.items():
            last = waves[name][-1][1]
            if value != last:
                waves[name] += [(now, last), (now + full, value)]
        # the outputs settle from the side change before the pin moves
        rise = now + full + span if now else SETTLE
        fall = rise + span
        waves[pin] += [(rise, 0), (rise + full, 1), (fall, 1), (fall + full, 0)]
        windows.append(((rise, fall), (fall, fall + span)))
        now = fall + span
    for name in waves:
        waves[name].append((now, waves[name][-1][1]))
    return waves, windows, now


def measure_pulse(cell, vectors, pin, side, windows, vdd, what):
    """Edges of every output that switches when the pin rises and falls under one side state."""
    times = vectors["time"]
    found = {}
    for (start, stop), rising in zip(windows, (True, False)):
        for output in cell.outputs:
            before = cell.value(output, {**side, pin: 0 if rising else 1})
            after = cell.value(output, {**side, pin: 1 if rising else 0})
            if before == after:
                continue
            found[(output, bool(after))] = edge(times, vectors[f"v(in_{pin})"], vectors[f"v(out_{output})"], vdd,
                                                rising, bool(after), start, stop,
                                                f"{cell.name} {pin} {'rise' if rising else 'fall'} to {output}")
    return found


def energies(cell, vectors, pin, side, windows, vdd, load_pf, leakage):
    """Internal energy in J of the rising and of the falling pin, less leakage and the charge of every load
    that the supply charges."""
    times = vectors["time"]
    supply = -vectors["i(vdd)"] * vdd
    result = []
    for (start, stop), rising in zip(windows, (True, False)):
        energy = integral(times, supply, start, stop) - leakage * (stop - start)
        for output in cell.outputs:
            before = cell.value(output, {**side, pin: 0 if rising else 1})
            after = cell.value(output, {**side, pin: 1 if rising else 0})
            if after and not before:
                energy -= load_pf * 1e-12 * vdd * vdd
        result.append(energy)
    return result


def settling(cell, vectors, pin, side, windows, vdd, full):
    """Time in s after each window's input ramp at which every output has come for good within SETTLED of the
    rail it ends at, the greater of the two windows. Fails where an output ends off its rail."""
    times = vectors["time"]
    latest = 0.0
    for (start, stop), rising in zip(windows, (True, False)):
        inside = (times >= start) & (times <= stop)
        for output in cell.outputs:
            rail = vdd * cell.value(output, {**side, pin: 1 if rising else 0})
            away = numpy.abs(vectors[f"v(out_{output})"][inside] - rail) > SETTLED * vdd
            if away[-1]:
                return None
            if away.any():
                last = times[inside][numpy.nonzero(away)[0][-1] + 1]
                latest = max(latest, last - start - full)
    return latest


@dataclass
class Point:
    """One transient at one grid point: the pin rises and then falls under one side state."""
    edges: dict
    energy: list
    switching: int
    settled: float = 0.0


def run_point(cell, bench, pin, side, point, leakage, tail=None):
    """One grid point, with the full tail or a shorter one; a shorter tail whose last SETTLED_END the outputs
    do not spend settled gives None."""
    slew_ns, load_pf = SLEWS[point[0]], LOADS[point[1]]
    waves, windows, stop = pulse_waves(cell, pin, side, slew_ns, load_pf, tail)
    vectors = bench.transient(cell, waves, slew_ns, load_pf, stop)
    vdd = bench.corner.vdd
    settled = settling(cell, vectors, pin, side, windows, vdd, ramp(slew_ns))
    if tail is not None and (settled is None or settled > tail * (1 - SETTLED_END)):
        return None
    edges = measure_pulse(cell, vectors, pin, side, windows, vdd,
                          f"{cell.name} {pin} under {key_text(side)} at {slew_ns} ns and {load_pf} pF")
    # a full tail that ends off the rail counts as needing the full tail
    if settled is None:
        settled = full_tail(load_pf)
    power = energies(cell, vectors, pin, side, windows, vdd, load_pf, leakage)
    return Point(edges, power, len(edges) // 2, settled)


def key_of(side):
    return tuple(sorted(side.items()))


def key_text(side):
    return " ".join(f"{name}={value}" for name, value in sorted(side.items())) or "no side input"


def window_of(arc, rising):
    """The pin's edge (0 rising, 1 falling) that moves the output of an arc in the given direction."""
    return 0 if rising == (arc.sense == "positive_unate") else 1


def characterise(cell, bench):
    vdd = bench.corner.vdd
    arcs = arcs_of(cell)
    states = {pin: side_states(cell, pin) for pin in cell.inputs}

    # leakage of every input state
    leakage = {}
    for values in itertools.product((0, 1), repeat=len(cell.inputs)):
        leakage[values] = bench.leakage(cell, dict(zip(cell.inputs, values)))
    mean_leakage = sum(leakage.values()) / len(leakage)

    # search: every side state of a pin in one transient at the middle point
    slew, load = SLEWS[MIDDLE[0]], LOADS[MIDDLE[1]]
    delays, capacitance = {}, {}
    for pin in cell.inputs:
        waves, windows, stop = search_waves(cell, pin, states[pin], slew, load)
        vectors = bench.transient(cell, waves, slew, load, stop)
        charges = {True: [], False: []}
        for side, pair in zip(states[pin], windows):
            found = measure_pulse(cell, vectors, pin, side, pair, vdd, f"{cell.name} search of {pin}")
            for (output, rising), result in found.items():
                delays[(pin, output, rising, key_of(side))] = result.delay
            for (start, end), rising in zip(pair, (True, False)):
                charges[rising].append(abs(integral(vectors["time"], vectors[f"i(v{pin})"], start, end)) / vdd)
        capacitance[pin] = {rising: max(values) * 1e12 for rising, values in charges.items()}

    # the fewest states of each input that hold a slowest state of every arc and edge, first at the middle point,
    # then also at the grid's corners, where the chosen states and the slowest untied one are timed again
    runs = {}
    reruns = []
    tails = {}

    def point_of(pin, side, point):
        key = (pin, key_of(side), point)
        if key not in runs:
            run = None
            if point not in GRID_CORNERS and tails[pin][point[1]] is not None:
                run = run_point(cell, bench, pin, side, point, mean_leakage, tails[pin][point[1]])
                if run is None:
                    if len(reruns) >= RERUNS:
                        raise CharError(f"{cell.name}: the outputs did not settle in the shorter window at more "
                                        f"than {RERUNS} points")
                    reruns.append(key)
            runs[key] = run or run_point(cell, bench, pin, side, point, mean_leakage)
        return runs[key]

    chosen = {}
    for pin in cell.inputs:
        mine = [arc for arc in arcs if arc.pin == pin]
        needs, measured = {}, {}
        for arc in mine:
            for rising in (True, False):
                measured[(arc.output, arc.sense, rising)] = {
                    key_of(side): delays[(pin, arc.output, rising, key_of(side))] for side in arc.states}
                needs[(arc.output, arc.sense, rising, MIDDLE)] = tied(measured[(arc.output, arc.sense, rising)])
        what = f"{cell.name} input {pin}"
        first = merge(needs, KEPT, what)
        candidates = set(first)
        for arc in mine:
            if len(arc.states) == 1:
                continue
            for rising in (True, False):
                few = corner_candidates(measured[(arc.output, arc.sense, rising)], first)
                candidates.update(few)
                for point in GRID_CORNERS:
                    needs[(arc.output, arc.sense, rising, point)] = tied(
                        {key: point_of(pin, dict(key), point).edges[(arc.output, rising)].delay for key in few})
        # only states timed at the corners are kept, so that most_runs bounds the runs
        needs = {name: [key for key in options if key in candidates] for name, options in needs.items()}
        chosen[pin] = merge(needs, KEPT, what)
        for arc in mine:
            arc.chosen = [dict(key) for key in chosen[pin] if dict(key) in arc.states]
        # the tail of the inner points from the settling of the chosen states at the corners
        settled = {column: max(point_of(pin, dict(key), (row, column)).settled for key in chosen[pin]
                               for row in (0, len(SLEWS) - 1))
                   for column in (0, len(LOADS) - 1)}
        tails[pin] = {column: inner_tail(settled, LOADS[column]) for column in range(len(LOADS))}

    # grid: each chosen state at every point, the greatest delay of them with its slew and energy
    for arc in arcs:
        for rising in (True, False):
            delay_table, slew_table, power_table = [], [], []
            for i in range(len(SLEWS)):
                rows = ([], [], [])
                for j in range(len(LOADS)):
                    timed = {key_of(side): point_of(arc.pin, side, (i, j)) for side in arc.chosen}
                    key = slowest({key: run.edges[(arc.output, rising)].delay for key, run in timed.items()})
                    run = timed[key]
                    result = run.edges[(arc.output, rising)]
                    rows[0].append(result.delay * 1e9)
                    rows[1].append(result.slew * 1e9)
                    rows[2].append(run.energy[window_of(arc, rising)] / run.switching * 1e12)
                delay_table.append(rows[0])
                slew_table.append(rows[1])
                power_table.append(rows[2])
            arc.tables[rising] = (delay_table, slew_table)
            arc.power[rising] = power_table
    kept = {(arc.pin, key_of(side)) for arc in arcs for side in arc.chosen}
    return {"arcs": arcs, "leakage": leakage, "capacitance": capacitance, "kept": len(kept),
            "states": sum(len(found) for found in states.values()), "reruns": len(reruns)}


# liberty
def table(values):
    rows = ", \\\n".join('            "' + ", ".join(f"{value:.6g}" for value in row) + '"' for row in values)
    return f"values ( \\\n{rows} \\\n          );"


def header(corner):
    slews = ", ".join(f"{value:g}" for value in SLEWS)
    loads = ", ".join(f"{value:g}" for value in LOADS)
    lines = [
        f"/* generated by {GENERATOR} from the netlists of signoff extract; do not edit */",
        f"library ({LIBRARY}_{corner.name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_max_transition : 2.5074;",
        "  default_max_capacitance : 0.3;",
    ]
    for kind in ("input_threshold_pct", "output_threshold_pct"):
        lines += [f"  {kind}_rise : 50;", f"  {kind}_fall : 50;"]
    for bound, value in (("lower", LOW), ("upper", HIGH)):
        lines += [f"  slew_{bound}_threshold_pct_rise : {value * 100:g};",
                  f"  slew_{bound}_threshold_pct_fall : {value * 100:g};"]
    lines += [
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        "  lu_table_template (delay_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
        "  power_lut_template (energy_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
    ]
    return lines


def power_pins():
    return ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
            "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]


def condition(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def liberty_function(text):
    return " ".join(text.split())


def logic_cell(cell, result):
    arcs, leakage, capacitance = result["arcs"], result["leakage"], result["capacitance"]
    lines = [f"  cell ({cell.name}) {{", f"    area : {cell.area:g};",
             f"    cell_leakage_power : {sum(leakage.values()) / len(leakage):.6g};"]
    for values, power in sorted(leakage.items()):
        lines += ["    leakage_power () {", f"      value : {power * 1e12:.6g};",
                  f'      when : "{condition(dict(zip(cell.inputs, values)))}";', "    }"]
    lines[2] = f"    cell_leakage_power : {sum(leakage.values()) / len(leakage) * 1e12:.6g};"
    lines += power_pins()
    for pin in cell.inputs:
        rise, fall = capacitance[pin][True], capacitance[pin][False]
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      related_power_pin : VDD;",
                  "      related_ground_pin : VSS;", f"      capacitance : {max(rise, fall):.6g};",
                  f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                  f"      max_transition : {SLEWS[-1]:g};", "    }"]
    for output in cell.outputs:
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{liberty_function(cell.functions[output])}";',
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {LOADS[-1]:g};"]
        for arc in (arc for arc in arcs if arc.output == output):
            condition_text = when(arc, side_states(cell, arc.pin))
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";',
                      f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
            if condition_text:
                lines += [f'        when : "{condition_text}";', f'        sdf_cond : "{condition_text}";']
            for rising, names in ((True, ("cell_rise", "rise_transition")), (False, ("cell_fall", "fall_transition"))):
                for name, values in zip(names, arc.tables[rising]):
                    lines += [f"        {name} (delay_5x5) {{", "          " + table(values), "        }"]
            lines.append("      }")
        for arc in (arc for arc in arcs if arc.output == output):
            condition_text = when(arc, side_states(cell, arc.pin))
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            if condition_text:
                lines.append(f'        when : "{condition_text}";')
            for rising, name in ((True, "rise_power"), (False, "fall_power")):
                lines += [f"        {name} (energy_5x5) {{", "          " + table(arc.power[rising]), "        }"]
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def support_cell(name, area, kind):
    lines = [f"  cell ({name}) {{", f"    area : {area:g};", "    cell_leakage_power : 0;",
             "    dont_touch : true;", "    dont_use : true;"]
    if kind == "fill":
        lines.append("    is_filler_cell : true;")
    return lines + power_pins() + ["  }"]


def area(cell_name, lef_folder):
    path = Path(lef_folder) / f"{cell_name}.lef"
    try:
        text = path.read_text()
    except OSError:
        raise CharError(f"{cell_name}: no LEF at {path}, so no area") from None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["SIZE"] and len(words) >= 4:
            return round(float(words[1]) * float(words[3]), 6)
    raise CharError(f"{cell_name}: {path} has no SIZE")


def cells(extracted, lef_folder):
    found = []
    for name, module in build.LOGIC_CELLS.items():
        circuit = module.circuit()
        netlist = Path(extracted) / f"{name}.spice"
        if not netlist.is_file():
            raise CharError(f"{name}: no extracted netlist at {netlist}; run signoff extract first")
        text = netlist.read_text()
        subckt = next((line.split() for line in text.splitlines() if line.lower().startswith(".subckt")), None)
        ports = [port.upper() for port in circuit.outputs + circuit.inputs + ["VDD", "VSS"]]
        if not subckt or subckt[1] != name or [word.upper() for word in subckt[2:]] != ports:
            raise CharError(f"{name}: {netlist} does not hold .subckt {name} {' '.join(ports)}")
        cell = Cell(name, list(circuit.inputs), list(circuit.outputs), dict(module.FUNCTIONS),
                    area(name, lef_folder), netlist)
        check_functions(cell)
        found.append(cell)
    return found


def corner_library(corner, extracted, lef_folder, out, work, limit=MAX_RUNS, log=None):
    log = log or (lambda text: print(text, flush=True))

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    targets = cells(extracted, lef_folder)
    worst, line = budget(targets, limit)
    log(f"char: {corner.name}: {line}")
    os.chdir(work)
    started = time.monotonic()
    counter = Counter(worst)
    bench = Bench(Session([OSDI]), corner, counter)
    lines = header(corner)
    kept = []
    for cell in targets:
        before, begun = counter.runs, time.monotonic()
        result = characterise(cell, bench)
        lines += logic_cell(cell, result)
        for pin in cell.inputs:
            states = sorted({key_text(side) for arc in result["arcs"] if arc.pin == pin for side in arc.chosen})
            kept.append(f"{cell.name} {pin}: " + " | ".join(states))
        runs, spent = counter.runs - before, time.monotonic() - begun
        log(f"char: {corner.name}: {cell.name}: {runs} runs in {spent:.0f} s, {spent / runs:.2f} s a run, "
            f"{result['kept']} of {result['states']} side states kept, {result['reruns']} points run again, "
            f"{time.monotonic() - started:.0f} s from the start")
    lines += support_cell("tap", area("tap", lef_folder), "tap")
    lines += support_cell("fill_1", area("fill_1", lef_folder), "fill")
    lines.append("}")
    path = Path(out) / f"{LIBRARY}_{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    # the side states that each input's tables come from
    (work / "kept_states.txt").write_text("\n".join(kept) + "\n")
    log(f"char: {corner.name}: {counter.runs} runs in {time.monotonic() - started:.0f} s, wrote {path}")
    return counter.runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m treslice.char")
    parser.add_argument("--corner", choices=sorted(CORNERS))
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="lib")
    parser.add_argument("--work", default="build/char")
    args = parser.parse_args(argv)
    paths = {name: str(Path(getattr(args, name)).resolve()) for name in ("extracted", "lef", "out", "work")}
    if args.corner:
        try:
            corner_library(CORNERS[args.corner], paths["extracted"], paths["lef"], paths["out"],
                           Path(paths["work"]) / args.corner)
        except (CharError, OSError, RuntimeError) as error:
            print(f"char: {args.corner}: {error}", file=sys.stderr)
            return 1
        return 0

    # both corners at once, one process and one ngspice thread each
    started = time.monotonic()
    processes = {}
    for name in sorted(CORNERS):
        command = [sys.executable, "-m", "treslice.char", "--corner", name] + \
            [f"--{key}={value}" for key, value in paths.items()]
        processes[name] = subprocess.Popen(command, env={**os.environ, "OMP_NUM_THREADS": "1"})
    failed = [name for name, process in processes.items() if process.wait() != 0]
    print(f"char: both corners in {time.monotonic() - started:.0f} s")
    if failed:
        print(f"char: failed at {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
