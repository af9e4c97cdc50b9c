"""usage: python benches/versus_kit.py [--corner NAME] [--cells CELL ...] [--netlist FILE ...] [--out DIR]
          [--arcs] [--every]"""

import argparse
import bisect
import fcntl
import itertools
import os
import random
import re
import subprocess
import sys
import threading
import time
import tomllib
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import kit_compositions as kit  # noqa: E402
from treslice import char  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
CONFIG = ROOT / "signoff" / "treslice.toml"
BUFFER, LOAD = "sg13g2_buf_1", "sg13g2_inv_1"
SIDES = ("ours", "kit")

RAMP = 100e-12  # 0 to 100 %, so 60 ps from 20 to 80 %
STEP = 2e-9
LOADS = 4
VECTORS = 256
SEED = 1
SETTLED = 0.1  # of vdd, at the end of every state
# print step and largest time step. Energy runs let the step grow between vectors, so their ramps
# are drawn in RAMP_PIECES pieces whose breakpoints hold the step down on every edge. Search and delay
# runs keep one piece, because pieces under the 2 ps limit stopped a 514 ns run with a time step too small.
# The search lets the step grow to 100 ps where nothing switches and leaves the edges to tight truncation
# control, which takes under half the time points of a fixed 10 ps step for a like error.
SEARCH_TRAN = ("20p", "100p")
SEARCH_OPTIONS = "reltol=3e-5 trtol=1"
DELAY_TRAN = ("2p", "2p")
ENERGY_TRAN = ("20p", "100p")
RAMP_PIECES = 10

# The fine timing of the four drawn cells lay within 1.95 ps of the search at both corners, so a
# transition searched within twice SEARCH_ERROR of the slowest of its output and edge may be the
# slowest, and is timed again with the FEW slowest; more than MOST of them fail.
SEARCH_ERROR = 2.5e-12
FEW = 2
MOST = 24
# Charge that earlier transitions leave on inner nodes moves a delay by up to 6.5 ps in c43_1, so every
# transition is entered through the HISTORY states that the search's walk passes before it; two left
# 3.4 ps between the search and the fine timing.
HISTORY = 4

# counted limits: transitions in one transient, transitions timed finely in one transient and on one
# side, transitions times transistors in one corner. The stand-in of c73_1 chose 50 transitions on its
# own side at typ, the most of any side measured, and 64 is four runs of TIMED_PER_RUN.
ARCS_PER_RUN = 64
TIMED_PER_RUN = 16
TIMED_PER_SIDE = 64
WORK_PER_CORNER = 480_000
JOBS = len(os.sched_getaffinity(0))

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"no such (command|vector)|could not find|unknown subckt|too (few|many) parameters|"
                   r"undefined parameter", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner(char.Corner):
    header: str


@dataclass(frozen=True)
class Arc:
    pin: str
    edge: str
    before: tuple
    output: str
    output_edge: str
    delay: float
    crossings: int = 1

    def describe(self, inputs):
        sides = ", ".join(f"{name} {'high' if level else 'low'}"
                          for name, level in zip(inputs, self.before) if name != self.pin)
        return f"{self.pin} {self.edge} with {sides}, {self.output} {self.output_edge}"


@dataclass(frozen=True)
class Run:
    cell: str
    side: str
    kind: str
    states: tuple
    part: int = 0
    timed: tuple = None

    @property
    def label(self):
        return f"{self.cell}.{self.side}.{self.kind}{self.part or ''}"

    @property
    def transitions(self):
        """Indices of the states whose entry is timed, every one unless listed."""
        return tuple(range(1, len(self.states))) if self.timed is None else self.timed


# corner and netlists

def corner_from_environment(environment):
    try:
        name, process, header = (environment[f"SIGNOFF_{key}"] for key in ("CORNER", "PROCESS", "HEADER"))
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff's environment is incomplete: {error}") from None
    if not Path(header).is_file():
        raise BenchError(f"SIGNOFF_HEADER {header} is missing")
    return Corner(name, process, vdd, temp, f".include {header}")


def corner_from_limits(name, limits=char.LIMITS):
    try:
        corners = char.corners(limits)
    except char.CharError as error:
        raise BenchError(str(error)) from None
    if name not in corners:
        raise BenchError(f"no corner {name} in {limits}; the corners are {', '.join(corners)}")
    corner = corners[name]
    header = f".lib {char.MODELS} {corner.models}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}"
    return Corner(corner.name, corner.process, corner.vdd, corner.temp, header)


def read_subcircuits(text):
    """{name in lower case: (name, ports)} of every .subckt line."""
    found = {}
    for line in re.findall(r"(?im)^\.subckt\s+(.*)$", text.replace("\n+", " ")):
        words = [word for word in line.split() if "=" not in word]
        found[words[0].lower()] = (words[0], words[1:])
    return found


def arithmetic_cells():
    try:
        from treslice.build import LOGIC_CELLS
    except Exception as error:
        raise BenchError(f"can't read the drawn cells from treslice.build: {error!r}") from None
    return [cell for cell in LOGIC_CELLS if kit.function_of(cell)]


def composition(function, folder=kit.FOLDER):
    path = Path(folder) / f"{function}.v"
    if not path.is_file():
        raise BenchError(f"{path} is missing; python benches/kit_compositions.py writes it")
    try:
        return kit.read_netlist(path.read_text())
    except kit.NetlistError as error:
        raise BenchError(f"{path}: {error}") from None


def needed_subcircuits(cells, folder=kit.FOLDER):
    names = [BUFFER, LOAD]
    for cell in cells:
        names.append(cell)
        names += [instance[0] for instance in composition(kit.function_of(cell), folder)["instances"]]
    return list(dict.fromkeys(names))


def unlisted(cells, config=CONFIG):
    """Netlists that the bench needs for the cells and that the versus_kit bench of the configuration
    does not list, so that signoff would not extract them."""
    try:
        entries = tomllib.loads(Path(config).read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read the benches of {config}: {error}") from None
    listed = [entry.get("cell", []) for entry in entries if entry.get("name") == "versus_kit"]
    if len(listed) != 1:
        raise BenchError(f"{config} holds {len(listed)} versus_kit benches, not one")
    return [name for name in needed_subcircuits(cells) if name not in listed[0]]


def composition_spice(function, netlist, subcircuits):
    inputs, outputs = kit.FUNCTIONS[function]
    lines = [f".subckt kit_{function} {' '.join(inputs + outputs)} VDD VSS"]
    for cell, instance, pins in netlist["instances"]:
        if cell.lower() not in subcircuits:
            raise BenchError(f"the netlists hold no {cell}, which benches/kit/{function}.v uses")
        name, ports = subcircuits[cell.lower()]
        nodes = [pins.get(port, port if port in ("VDD", "VSS") else None) for port in ports]
        if None in nodes or len(pins) + 2 != len(ports):
            raise BenchError(f"{instance} of benches/kit/{function}.v connects {sorted(pins)}, "
                             f"and {name} has the ports {ports}")
        lines.append(f"X{instance} {' '.join(nodes)} {name}")
    return "\n".join(lines + [".ends"])


# stimulus

def flipped(state, pin):
    return tuple(level ^ (index == pin) for index, level in enumerate(state))


def every_transition(count):
    """States of an Euler circuit over the directed n-cube from all zeros: each single-input transition once."""
    exits = {state: [flipped(state, pin) for pin in range(count)]
             for state in itertools.product((0, 1), repeat=count)}
    stack, path = [(0,) * count], []
    while stack:
        if exits[stack[-1]]:
            stack.append(exits[stack[-1]].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def every_pair(count):
    walk = every_transition(count)
    return sorted(zip(walk, walk[1:]))


def history(walk, index, depth=HISTORY):
    """The depth states that a closed walk passes before its state at index."""
    closed = walk[:-1]
    return tuple(closed[(index - back) % len(closed)] for back in range(depth, 0, -1))


def parts(walk, size=ARCS_PER_RUN, depth=HISTORY):
    """Pieces of at most size transitions of a closed walk, each led in by the walk's own states before its first,
    so that every transition is entered as the walk enters it."""
    return [history(walk, start, depth) + tuple(walk[start:start + size + 1])
            for start in range(0, len(walk) - 1, size)]


def leads(count, depth=HISTORY):
    """{(before, after): (place on the walk of every transition, the states that the walk passes before it)}."""
    walk = every_transition(count)
    return {(walk[index], walk[index + 1]): (index, history(walk, index, depth)) for index in range(len(walk) - 1)}


def sequence(transitions):
    """States that time each (lead-in, before, after) in turn as the search did: the lead-in states, the first
    settled, in single-input steps to before, then the timed step to after. A transition whose lead-in ends the
    states so far follows on from them; other moves may change several inputs and are not timed. Returns the
    states and the timed indices."""
    states, timed = [], []
    for lead, before, after in transitions:
        needed = list(lead) + [before]
        shared = max(count for count in range(len(needed) + 1) if states[len(states) - count:] == needed[:count])
        states += needed[shared:] + [after]
        timed.append(len(states) - 1)
    return tuple(states), tuple(timed)


def vectors(count, total=VECTORS, seed=SEED):
    generator = random.Random(seed)
    return [(0,) * count] + [tuple(generator.randint(0, 1) for _ in range(count)) for _ in range(total)]


def pwl(levels, vdd, pieces=1):
    """A straight ramp of RAMP at each change of level, drawn in the given number of pieces."""
    points = [(0.0, levels[0] * vdd)]
    for index in range(1, len(levels)):
        old, new = levels[index - 1], levels[index]
        if new != old:
            start = index * STEP
            points += [(start + RAMP * piece / pieces, (old + (new - old) * piece / pieces) * vdd)
                       for piece in range(pieces + 1)]
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


# decks

def deck(run, corner, plan):
    function = kit.function_of(run.cell)
    inputs, outputs = kit.FUNCTIONS[function]
    subcircuits = plan["subcircuits"]
    lines = [f"* versus_kit {run.label} at {corner.name}", corner.header]
    lines += [f".include {path}" for path in plan["files"]]
    if run.side == "kit":
        lines.append(composition_spice(function, plan["compositions"][function], subcircuits))
        name, ports = f"kit_{function}", list(inputs + outputs) + ["VDD", "VSS"]
    else:
        name, ports = subcircuits[run.cell.lower()]
    if sorted(ports) != sorted(inputs + outputs + ("VDD", "VSS")):
        raise BenchError(f"{name} has the ports {' '.join(ports)}, "
                         f"and {function} needs {' '.join(inputs + outputs)} VDD VSS")
    nodes = {pin: pin.lower() for pin in inputs + outputs} | {"VDD": "vdd", "VSS": "0"}
    lines += [f"VDD vdd 0 {corner.vdd}", f"VBUF vbuf 0 {corner.vdd}", f"VLOAD vload 0 {corner.vdd}"]
    for index, pin in enumerate(inputs):
        levels = [state[index] for state in run.states]
        if run.kind == "leakage":
            source = f"dc {levels[0] * corner.vdd}"
        else:
            source = f"pwl({pwl(levels, corner.vdd, RAMP_PIECES if run.kind == 'energy' else 1)})"
        lines.append(f"VIN_{pin} in_{pin.lower()} 0 {source}")
        lines.append(instance(f"XBUF_{pin}", subcircuits[BUFFER],
                              {"A": f"in_{pin.lower()}", "X": pin.lower(), "VDD": "vbuf", "VSS": "0"}))
    lines.append(instance("XDUT", (name, ports), nodes))
    for output in outputs:
        for index in range(LOADS):
            load = {"A": output.lower(), "Y": f"load_{output.lower()}_{index}", "VDD": "vload", "VSS": "0"}
            lines.append(instance(f"XLOAD_{output}_{index}", subcircuits[LOAD], load))
    if run.kind == "search":
        lines.append(f".options {SEARCH_OPTIONS}")
    lines += [".control", "set num_threads=1", "set numdgt=10", f"pre_osdi {char.OSDI}"]
    stop = len(run.states) * STEP
    probes = " ".join(f"v({output.lower()})" for output in outputs)
    if run.kind in ("search", "delay"):
        step, limit = SEARCH_TRAN if run.kind == "search" else DELAY_TRAN
        lines += [f"tran {step} {stop:.6g} 0 {limit}", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata wave.txt {probes}"]
    elif run.kind == "energy":
        lines += [f"tran {ENERGY_TRAN[0]} {stop:.6g} 0 {ENERGY_TRAN[1]}", "set wr_singlescale", "set wr_vecnames",
                  f"wrdata wave.txt {probes} i(vdd) i(vbuf)"]
    else:
        for number, state in enumerate(run.states):
            lines += [f"alter VIN_{pin} dc = {level * corner.vdd}" for pin, level in zip(inputs, state)]
            lines += ["op", f"let leak_{number} = i(vdd)", f"print leak_{number}"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def instance(name, subcircuit, nodes):
    cell, ports = subcircuit
    if sorted(ports) != sorted(nodes):
        raise BenchError(f"{cell} has the ports {' '.join(ports)}, not {' '.join(sorted(nodes))}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


# ngspice

class Slots:
    """At most JOBS ngspice runs at a time, also across the corners that signoff runs side by side."""

    def __init__(self, folder, count=JOBS):
        self.paths = [Path(folder) / f"slot{index}" for index in range(count)]
        Path(folder).mkdir(parents=True, exist_ok=True)

    def take(self):
        """An open slot file, held until it is closed, or None when every slot is taken."""
        for path in self.paths:
            handle = open(path, "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                return handle
            except BlockingIOError:
                handle.close()
        return None

    def hold(self):
        while (handle := self.take()) is None:
            time.sleep(0.2)
        return handle


class Simulator:
    def __init__(self, out, slots):
        self.out, self.slots = Path(out), slots
        self.runs, self.seconds, self.spent = 0, 0.0, Counter()
        self.lock = threading.Lock()

    def __call__(self, label, text, kind="other"):
        folder = self.out / label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(text)
        (folder / "wave.txt").unlink(missing_ok=True)
        handle = self.slots.hold()
        try:
            start = time.monotonic()
            done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                  env=os.environ | {"OMP_NUM_THREADS": "1"}, stdin=subprocess.DEVNULL)
            spent = time.monotonic() - start
        finally:
            handle.close()
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        with self.lock:
            self.runs += 1
            self.seconds += spent
            self.spent[kind] += spent
        if done.returncode or ERROR.search(log):
            first = next((line.strip() for line in log.split("\n") if ERROR.search(line)), f"exit {done.returncode}")
            raise BenchError(f"{label}: ngspice failed ({first}); see {folder / 'ngspice.log'}")
        return folder, log


# reading results

def read_wave(path, names):
    """Columns of a wrdata file by name; every line must hold one number for each column."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if [name.lower() for name in header] != ["time"] + [name.lower() for name in names]:
        raise BenchError(f"{path}: columns {header}, expected time {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header) or not all(re.fullmatch(NUMBER, word) for word in words):
            raise BenchError(f"{path}:{number}: can't read {line.strip()[:80]!r}")
        for column, word in zip(columns, words):
            column.append(float(word))
    times = columns[0]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time is missing or runs backwards")
    return {name.lower(): column for name, column in zip(header, columns)}


def level_at(times, wave, moment):
    index = bisect.bisect_left(times, moment)
    if index == 0:
        return wave[0]
    if index >= len(times):
        return wave[-1]
    earlier, later = times[index - 1], times[index]
    if later == earlier:
        return wave[index]
    return wave[index - 1] + (wave[index] - wave[index - 1]) * (moment - earlier) / (later - earlier)


def crossings(times, wave, level, start, stop):
    """Moments in (start, stop] where the wave passes level."""
    first, last = bisect.bisect_right(times, start), bisect.bisect_right(times, stop)
    found = []
    for index in range(max(first, 1), last):
        before, after = wave[index - 1] - level, wave[index] - level
        if (before < 0) != (after < 0):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def check_settled(label, function, states, times, waves, vdd):
    for index, state in enumerate(states):
        moment = (index + 1) * STEP
        for output, expected in kit.truth(function, state).items():
            level = level_at(times, waves[output], moment)
            if abs(level - expected * vdd) > SETTLED * vdd:
                raise BenchError(f"{label}: {output} is at {level:.3f} V at the end of state "
                                 f"{''.join(map(str, state))}, not {expected}; wrong or not settled "
                                 f"in {STEP * 1e9:g} ns")


def arcs_of(label, function, states, wave, vdd, timed=None):
    """Every output edge of the timed transitions (all by default), from the buffer input's 50 % to the
    output's 50 %."""
    inputs, outputs = kit.FUNCTIONS[function]
    times = wave["time"]
    waves = {output: wave[f"v({output.lower()})"] for output in outputs}
    check_settled(label, function, states, times, waves, vdd)
    found = []
    for index in range(1, len(states)) if timed is None else timed:
        if not 0 < index < len(states):
            raise BenchError(f"{label}: no transition into state {index} of {len(states)}")
        before, after = states[index - 1], states[index]
        changed = [pin for pin, old, new in zip(inputs, before, after) if old != new]
        if len(changed) != 1:
            raise BenchError(f"{label}: state {index} changes {len(changed)} inputs")
        pin = changed[0]
        start = index * STEP
        old, new = kit.truth(function, before), kit.truth(function, after)
        for output in outputs:
            if old[output] == new[output]:
                continue
            passes = crossings(times, waves[output], vdd / 2, start, start + STEP)
            if not passes:
                raise BenchError(f"{label}: {output} never crosses 50 % after {pin} switches "
                                 f"from {''.join(map(str, before))}")
            found.append(Arc(pin, "rise" if after[inputs.index(pin)] else "fall", before, output,
                             "rise" if new[output] else "fall", passes[-1] - (start + RAMP / 2), len(passes)))
    return found


def switching(function, before, after):
    old, new = kit.truth(function, before), kit.truth(function, after)
    return sum(old[output] != new[output] for output in old)


def arc_count(function):
    """Output edges over every single-input transition in every side state."""
    inputs, _ = kit.FUNCTIONS[function]
    return sum(switching(function, state, flipped(state, pin))
               for state in itertools.product((0, 1), repeat=len(inputs)) for pin in range(len(inputs)))


def slowest(arcs):
    if not arcs:
        raise BenchError("no arc was timed")
    return max(arcs, key=lambda arc: arc.delay)


def choose(label, inputs, arcs, few=FEW, error=SEARCH_ERROR, most=MOST, per_side=TIMED_PER_SIDE):
    """Transitions (before, after) to time finely: for each output and edge the few slowest of the search
    and every other within twice the search's error of the slowest, at most `most` of them, and at most
    `per_side` over every output and edge."""
    groups = {}
    for arc in arcs:
        groups.setdefault((arc.output, arc.output_edge), []).append(arc)
    chosen = set()
    for (output, edge), group in sorted(groups.items()):
        ranked = sorted(group, key=lambda arc: (-arc.delay, arc.pin, arc.before))
        near = sum(arc.delay >= ranked[0].delay - 2 * error for arc in ranked)
        if max(few, near) > most:
            raise BenchError(f"{label}: {near} transitions to {output} {edge} lie within {2 * error * 1e12:g} ps "
                             f"of the slowest in the search, more than the {most} that the bench times finely")
        for arc in ranked[:max(few, near)]:
            pin = inputs.index(arc.pin)
            chosen.add((arc.before, flipped(arc.before, pin)))
    if len(chosen) > per_side:
        raise BenchError(f"{label}: the search chose {len(chosen)} transitions to time finely, more than the "
                         f"{per_side} that the bench times on one side")
    return sorted(chosen)


def energy_of(label, function, states, wave, vdd):
    """Mean supply energy per vector of the cell and of its input buffers, from the first vector on."""
    _, outputs = kit.FUNCTIONS[function]
    times = wave["time"]
    check_settled(label, function, states, times, {output: wave[f"v({output.lower()})"] for output in outputs}, vdd)
    start, stop = STEP, len(states) * STEP
    result = []
    for name in ("i(vdd)", "i(vbuf)"):
        current = wave[name]
        charge = 0.0
        for index in range(1, len(times)):
            early, late = max(times[index - 1], start), min(times[index], stop)
            if late > early:
                charge += (level_at(times, current, early) + level_at(times, current, late)) * (late - early) / 2
        result.append(-charge * vdd / (len(states) - 1))
    return tuple(result)


def leakage_of(label, states, log, vdd):
    """Mean supply power of the cell over the states, from the printed currents."""
    values = {}
    for line in log.split("\n"):
        if line.strip().lower().startswith("leak_"):
            found = re.fullmatch(rf"\s*leak_(\d+)\s*=\s*({NUMBER})\s*", line)
            if not found:
                raise BenchError(f"{label}: can't read {line.strip()!r}")
            values.setdefault(int(found[1]), []).append(float(found[2]))
    if sorted(values) != list(range(len(states))) or any(len(value) != 1 for value in values.values()):
        raise BenchError(f"{label}: {len(values)} of {len(states)} leakage states printed once")
    return sum(-value[0] * vdd for value in values.values()) / len(states)


# the bench

class Figures(NamedTuple):
    searched: list
    timed: list
    energy: tuple
    leakage: float


def plan_runs(cells):
    """Search, energy and leakage runs of every cell and side; the delay runs follow from the search."""
    runs = []
    for cell in cells:
        inputs, _ = kit.FUNCTIONS[kit.function_of(cell)]
        for side in SIDES:
            for part, states in enumerate(parts(every_transition(len(inputs)))):
                runs.append(Run(cell, side, "search", states, part, tuple(range(HISTORY + 1, len(states)))))
            runs.append(Run(cell, side, "energy", tuple(vectors(len(inputs)))))
            runs.append(Run(cell, side, "leakage", tuple(itertools.product((0, 1), repeat=len(inputs)))))
    return runs


def delay_runs(cell, side, transitions, depth=HISTORY):
    """Runs that time the (before, after) transitions finely, each entered as the search entered it."""
    if not transitions:
        return []
    lead = leads(len(transitions[0][0]), depth)
    walked = sorted((lead[one][0], lead[one][1]) + one for one in transitions)
    runs = []
    for part, start in enumerate(range(0, len(walked), TIMED_PER_RUN)):
        states, timed = sequence([one[1:] for one in walked[start:start + TIMED_PER_RUN]])
        runs.append(Run(cell, side, "delay", states, part, timed))
    return runs


def outcome(run, corner, plan, simulate):
    function = kit.function_of(run.cell)
    _, outputs = kit.FUNCTIONS[function]
    folder, log = simulate(run.label, deck(run, corner, plan), run.kind)
    if run.kind == "leakage":
        return leakage_of(run.label, run.states, log, corner.vdd)
    names = [f"v({output.lower()})" for output in outputs]
    if run.kind in ("search", "delay"):
        wave = read_wave(folder / "wave.txt", names)
        found = arcs_of(run.label, function, run.states, wave, corner.vdd, run.timed)
    else:
        wave = read_wave(folder / "wave.txt", names + ["i(vdd)", "i(vbuf)"])
        found = energy_of(run.label, function, run.states, wave, corner.vdd)
    (folder / "wave.txt").unlink()
    return found


# counted work

def read_devices(text):
    """{subcircuit in lower case: [model or subcircuit of each X and M line, in lower case]}."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = found.setdefault(words[1].lower(), [])
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm":
            current.append(words[-1].lower())
    return found


def transistors(name, devices, within=()):
    """MOS devices of a subcircuit, counted through the subcircuits it holds."""
    name = name.lower()
    if name in within:
        raise BenchError(f"{name} holds itself through {' '.join(within)}")
    if name not in devices:
        raise BenchError(f"the netlists hold no {name}")
    count = 0
    for callee in devices[name]:
        if callee in devices:
            count += transistors(callee, devices, within + (name,))
        else:
            count += bool(re.search(r"[np]mos$", callee))
    return count


def side_transistors(cell, side, devices, compositions):
    """Transistors of one side's simulated netlist: the cell or the composition, its input buffers and its loads."""
    function = kit.function_of(cell)
    inputs, outputs = kit.FUNCTIONS[function]
    core = [cell] if side == "ours" else [instance[0] for instance in compositions[function]["instances"]]
    return sum(transistors(name, devices) for name in core + [BUFFER] * len(inputs) + [LOAD] * (LOADS * len(outputs)))


def transitions_counted(function, every=False):
    """Transitions that one side simulates in transients: every one in the search, each timed finely with its
    lead-in and first state at the most that the choice allows, and the energy vectors."""
    inputs, outputs = kit.FUNCTIONS[function]
    search = len(inputs) * 2 ** len(inputs)
    fine = search if every else min(search, 2 * len(outputs) * MOST, TIMED_PER_SIDE)
    return search + (HISTORY + 2) * fine + VECTORS


def work(cells, sides, every=False):
    """{cell: transitions times transistors over both sides} for sides {(cell, side): transistors}."""
    return {cell: transitions_counted(kit.function_of(cell), every) * sum(sides[cell, side] for side in SIDES)
            for cell in cells}


def check_work(counts):
    if (total := sum(counts.values())) > WORK_PER_CORNER:
        each = ", ".join(f"{cell} {count:,}" for cell, count in counts.items())
        raise BenchError(f"{total:,} transitions times transistors for {each}, over the limit of "
                         f"{WORK_PER_CORNER:,} for one corner")
    return total


# figures

def figures(cells, results):
    """{cell: {side: Figures}} from the runs' results."""
    table = {}
    for cell in cells:
        function = kit.function_of(cell)
        for side in SIDES:
            def of(kind):
                return [(run, value) for run, value in results if (run.cell, run.side, run.kind) == (cell, side, kind)]

            searched = [arc for _, value in of("search") for arc in value]
            timed = [arc for _, value in of("delay") for arc in value]
            energy, leakage = of("energy"), of("leakage")
            if len(energy) != 1 or len(leakage) != 1:
                raise BenchError(f"{cell} {side}: {len(energy)} energy and {len(leakage)} leakage results, "
                                 "expected one each")
            if len(searched) != (expected := arc_count(function)):
                raise BenchError(f"{cell} {side}: {len(searched)} arcs searched, expected {expected}")
            expected = sum(switching(function, run.states[index - 1], run.states[index])
                           for run, _ in of("delay") for index in run.transitions)
            if not timed or len(timed) != expected:
                raise BenchError(f"{cell} {side}: {len(timed)} arcs timed finely, expected {expected or 'some'}")
            table.setdefault(cell, {})[side] = Figures(searched, timed, energy[0][1], leakage[0][1])
    return table


def arc_key(arc):
    return arc.pin, arc.before, arc.output


def differences(table):
    """(fine less searched delay, cell, side, arc) of every arc timed both ways."""
    found = []
    for cell, sides in table.items():
        for side, figure in sides.items():
            searched = {arc_key(arc): arc for arc in figure.searched}
            found += [(arc.delay - searched[arc_key(arc)].delay, cell, side, arc) for arc in figure.timed]
    return found


def check_search(table, error=SEARCH_ERROR):
    """The choice holds only while the search lies within its error, so a larger difference fails."""
    for difference, cell, side, arc in differences(table):
        if abs(difference) > error:
            inputs, _ = kit.FUNCTIONS[kit.function_of(cell)]
            raise BenchError(f"{cell} {side}: {arc.describe(inputs)} differs by {difference * 1e12:+.2f} ps between "
                             f"the search and the fine timing, more than the {error * 1e12:g} ps that the choice of "
                             "transitions allows")


def ratios(table):
    lines = []
    for cell, sides in table.items():
        ours, theirs = sides["ours"], sides["kit"]
        ours_delay, kit_delay = slowest(ours.timed).delay, slowest(theirs.timed).delay
        if min(kit_delay, sum(theirs.energy), theirs.leakage, ours_delay, sum(ours.energy), ours.leakage) <= 0:
            raise BenchError(f"{cell}: a delay, energy or leakage is not positive")
        lines += [f"{cell}_delay_ratio = {ours_delay / kit_delay:.4f}",
                  f"{cell}_energy_ratio = {sum(ours.energy) / sum(theirs.energy):.4f}",
                  f"{cell}_leakage_ratio = {ours.leakage / theirs.leakage:.4f}"]
    return lines


def details(table):
    lines = ["cell | side | transitions timed finely | arcs timed finely (with more than one 50 % crossing) | "
             "worst arc | delay ps | energy fJ per vector (cell + buffers) | leakage pW"]
    for cell, sides in table.items():
        function = kit.function_of(cell)
        inputs, _ = kit.FUNCTIONS[function]
        for side, figure in sides.items():
            arc = slowest(figure.timed)
            several = sum(one.crossings > 1 for one in figure.timed)
            transitions = len({(one.pin, one.before) for one in figure.timed})
            lines.append(f"{cell} | {side} | {transitions} of {len(inputs) * 2 ** len(inputs)} | "
                         f"{len(figure.timed)} ({several}) | {arc.describe(inputs)} | {arc.delay * 1e12:.1f} | "
                         f"{sum(figure.energy) * 1e15:.3f} ({figure.energy[0] * 1e15:.3f} + "
                         f"{figure.energy[1] * 1e15:.3f}) | {figure.leakage * 1e12:.1f}")
    return lines


def every_arc(table):
    lines = ["cell | side | arc | searched ps | timed finely ps"]
    for cell, sides in table.items():
        inputs, _ = kit.FUNCTIONS[kit.function_of(cell)]
        for side, figure in sides.items():
            fine = {arc_key(arc): arc.delay for arc in figure.timed}
            for arc in figure.searched:
                timed = f"{fine[arc_key(arc)] * 1e12:.1f}" if arc_key(arc) in fine else "-"
                lines.append(f"{cell} | {side} | {arc.describe(inputs)} | {arc.delay * 1e12:.1f} | {timed}")
    if found := differences(table):
        difference, cell, side, arc = max(found, key=lambda one: abs(one[0]))
        inputs, _ = kit.FUNCTIONS[kit.function_of(cell)]
        lines.append(f"largest difference of the fine timing from the search: {difference * 1e12:+.2f} ps, "
                     f"{cell} {side} {arc.describe(inputs)}")
    return lines


def main(argv=None, environment=None):
    environment = os.environ if environment is None else environment
    parser = argparse.ArgumentParser(prog="python benches/versus_kit.py")
    parser.add_argument("--corner", help="a corner of the locked limits (by hand; signoff sets SIGNOFF_CORNER)")
    parser.add_argument("--cells", nargs="+", help="some of the drawn arithmetic cells")
    parser.add_argument("--netlist", nargs="+", help="netlist files (default SIGNOFF_NETLIST, else build/extracted/)")
    parser.add_argument("--out", help="folder for the runs (default SIGNOFF_DIR, else build/versus_kit/CORNER)")
    parser.add_argument("--arcs", action="store_true", help="list every arc, searched and timed finely, on stderr")
    parser.add_argument("--every", action="store_true",
                        help="time every transition finely as well, to measure the search's error")
    args = parser.parse_args(argv)
    began = time.monotonic()
    try:
        signoff = "SIGNOFF_CORNER" in environment and not args.corner
        corner = corner_from_environment(environment) if signoff else corner_from_limits(args.corner or "typ_1p20V_25C")
        drawn = arithmetic_cells()
        cells = args.cells or drawn
        if strange := [cell for cell in cells if cell not in drawn]:
            raise BenchError(f"{', '.join(strange)} is not a drawn arithmetic cell; these are {', '.join(drawn)}")
        names = needed_subcircuits(cells)
        if args.netlist:
            files = [Path(path) for path in args.netlist]
        elif signoff:
            files = [Path(environment.get("SIGNOFF_NETLIST", ""))]
        else:
            files = [EXTRACTED / f"{name}.spice" for name in names]
        if missing := [str(path) for path in files if not path.is_file()]:
            hint = "" if signoff else f"; signoff extract signoff/treslice.toml {' '.join(names)} writes them"
            raise BenchError(f"missing netlist {', '.join(missing)}{hint}")
        subcircuits, devices = {}, {}
        for path in files:
            text = path.read_text()
            subcircuits |= read_subcircuits(text)
            devices |= read_devices(text)
        if absent := [name for name in names if name.lower() not in subcircuits]:
            # signoff extracts only the cells that the bench lists, so name the ones it leaves out
            left_out = unlisted(cells, CONFIG) if signoff else []
            hint = f"; {CONFIG.name} does not list {', '.join(left_out)} in its versus_kit bench" if left_out else ""
            raise BenchError(f"the netlists {', '.join(map(str, files))} hold no {', '.join(absent)}; the bench needs "
                             f"{' '.join(names)}{hint}")
        plan = {"files": [path.resolve() for path in files], "subcircuits": subcircuits,
                "compositions": {kit.function_of(cell): composition(kit.function_of(cell)) for cell in cells}}
        sides = {(cell, side): side_transistors(cell, side, devices, plan["compositions"])
                 for cell in cells for side in SIDES}
        counted = check_work(work(cells, sides, args.every))
        out = Path(args.out or environment.get("SIGNOFF_DIR") or ROOT / "build" / "versus_kit" / corner.name)
        if signoff and not args.out:
            out = out / "runs"
        simulate = Simulator(out, Slots(ROOT / "build" / "versus_kit" / "slots"))
        runs = sorted(plan_runs(cells), key=lambda run: run.kind != "search")
        with ThreadPoolExecutor(JOBS) as pool:
            futures = [(run, pool.submit(outcome, run, corner, plan, simulate)) for run in runs]
            try:
                # each side's delay runs join the queue once its search is in
                for cell in cells:
                    inputs, _ = kit.FUNCTIONS[kit.function_of(cell)]
                    for side in SIDES:
                        searched = [arc for run, future in futures if (run.cell, run.side, run.kind) ==
                                    (cell, side, "search") for arc in future.result()]
                        chosen = every_pair(len(inputs)) if args.every else choose(f"{cell} {side}", inputs, searched)
                        futures += [(run, pool.submit(outcome, run, corner, plan, simulate))
                                    for run in delay_runs(cell, side, chosen)]
                results = [(run, future.result()) for run, future in futures]
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
        table = figures(cells, results)
        if not args.every:
            check_search(table)
        lines = ratios(table)
    except (BenchError, kit.NetlistError, OSError) as error:
        print(f"versus_kit: failed: {error}", file=sys.stderr)
        return 1
    if args.arcs:
        print("\n".join(every_arc(table)), file=sys.stderr)
    print("\n".join(details(table)), file=sys.stderr)
    kinds = Counter(run.kind for run, _ in results)
    fine = sum(len(run.transitions) for run, _ in results if run.kind == "delay")
    searched = sum(len(run.transitions) for run, _ in results if run.kind == "search")
    states = sum(len(run.states) for run, _ in results if run.kind == "delay")
    print(f"versus_kit: {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C): "
          f"{fine} of {searched} transitions timed finely in {states} states; {simulate.runs} ngspice runs "
          f"on {JOBS} slots, "
          f"{time.monotonic() - began:.0f} s, {simulate.seconds:.0f} s in ngspice ("
          + ", ".join(f"{kinds[kind]} {kind} {simulate.spent[kind]:.0f} s" for kind in kinds)
          + f"); work {counted:,} of {WORK_PER_CORNER:,} transitions times transistors", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
