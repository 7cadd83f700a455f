import argparse
import concurrent.futures
import itertools
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import spice
from .library import CELLS, Cell

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ilka.limits.toml"

# table grid: input transition (ns, 20% to 80%) by output load (pF)
SLEWS = (0.01, 0.04, 0.15, 0.5, 1.5)
LOADS = (0.0005, 0.002, 0.006, 0.018, 0.05)
CONSTRAINT_SLEWS = (0.04, 0.5)

# the greatest load on X that the Liberty allows; every constraint and pulse width is taken
# at both ends of the allowed range and the larger value is kept
MAX_CAPACITANCE = LOADS[3]
CONSTRAINT_LOADS = (LOADS[0], MAX_CAPACITANCE)
GRID_CORNERS = ((0, 0), (0, len(LOADS) - 1), (len(SLEWS) - 1, 0), (len(SLEWS) - 1, len(LOADS) - 1))

# the kit's thresholds
DELAY_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
RAMP = SLEW_HIGH - SLEW_LOW

BISECTION_STEPS = 6

# a settled output is within 10% of a rail
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9

# sharing a table: all four grid corners within 5% or 2 ps
SHARE_FRACTION = 0.05
SHARE_PS = 2.0

# bisection brackets in ps, larger is safer for every constraint
BRACKETS = {
    "setup": (-800.0, 400.0),
    "hold": (-200.0, 800.0),
    "window": (-200.0, 1200.0),
    "pulse_high": (0.0, 1200.0),
    "pulse_low": (0.0, 1200.0),
}

CONSTRAINTS = ("setup", "hold", "window")
PULSES = ("pulse_high", "pulse_low")
LEAKAGE_STATES = ("CHIL", "CLIL", "CHIH")

# the sample of a pin's own capacitance and energy
PIN_SLEW = 0.04

NS = 1e-9
PS = 1e-12
PF = 1e-12


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacterisationError(f"cannot read the corners from {path}: {error}") from error
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
             for entry in data.get("corner", [])]
    if not found:
        raise CharacterisationError(f"{path} lists no [[corner]]")
    return found


# logic of the cell table's functions

def evaluate(function, high):
    expression = function.replace("&", " and ").replace("|", " or ").replace("!", " not ")
    names = {pin: pin in high for pin in _pins(function)}
    return bool(eval(expression, {"__builtins__": {}}, names))


def _pins(function):
    word = ""
    pins = []
    for char in function + " ":
        if char.isalnum() or char == "_":
            word += char
        else:
            if word and word not in pins:
                pins.append(word)
            word = ""
    return pins


def paths(cell):
    """Smallest sets of inputs that raise X, each a single discharge path."""
    found = []
    for size in range(1, len(cell.inputs) + 1):
        for high in itertools.combinations(cell.inputs, size):
            if evaluate(cell.function, {*high, "CLK"}) and not any(set(path) <= set(high) for path in found):
                found.append(high)
    return found


def one_path_states(cell):
    """Sets of high inputs under which exactly one discharge path conducts, side inputs included."""
    found = []
    for size in range(1, len(cell.inputs) + 1):
        for high in itertools.combinations(cell.inputs, size):
            if sum(set(path) <= set(high) for path in paths(cell)) == 1:
                found.append(high)
    return found


def side_states(cell, pin):
    """Levels of the other inputs under which a rise of pin raises X."""
    others = [name for name in cell.inputs if name != pin]
    states = []
    for size in range(len(others) + 1):
        for high in itertools.combinations(others, size):
            before = evaluate(cell.function, {*high, "CLK"})
            after = evaluate(cell.function, {*high, pin, "CLK"})
            if after and not before:
                states.append(high)
    return states


def groups(cell):
    """Inputs that the circuit treats alike: the single-input paths of one band.
    Every input of a series stack stands alone."""
    single = [path[0] for path in paths(cell) if len(path) == 1]
    stacked = [pin for pin in cell.inputs if pin not in single]
    found = []
    if single:
        half = (len(single) + 1) // 2
        found += [tuple(single[:half]), tuple(single[half:])] if len(single) > 1 else [tuple(single)]
    found += [(pin,) for pin in stacked]
    return [group for group in found if group]


# runs

@dataclass(frozen=True)
class Run:
    id: str
    kind: str
    pin: str = "CLK"
    state: tuple = ()
    clock_slew: float = SLEWS[1]
    input_slew: float = SLEWS[1]
    load: float = LOADS[2]
    reference: str = ""
    grid: tuple = ()

    def figures(self):
        if self.kind in ("evaluate", "precharge", "late"):
            return ("delay", "slew", "charge")
        if self.kind in BRACKETS:
            return ("lo", "hi", "pass_hi", "pass_lo")
        if self.kind == "check":
            return ("pass_hi", "pass_lo")
        if self.kind == "pin":
            return ("pin_rise", "pin_fall", "charge_rise", "charge_fall")
        if self.kind == "leakage":
            return ("current",)
        raise CharacterisationError(f"unknown run kind {self.kind}")


def simulations(run):
    """Transient analyses of one run: a bisection tries both ends of its bracket first."""
    if run.kind in BRACKETS:
        return 2 + BISECTION_STEPS
    if run.kind == "check":
        return 2
    return 1


def ramp(slew_ns):
    """Full 0 to 100% duration of a straight ramp whose 20-80% time is slew_ns."""
    return slew_ns / RAMP * NS


def window(load_pf):
    """Simulated time after an edge that covers the slowest output edge at this load."""
    return 0.6 * NS + 40.0 * NS * load_pf


@dataclass
class Plan:
    cell: Cell
    runs: list = field(default_factory=list)

    def add(self, kind, **values):
        run = Run(f"r{len(self.runs)}", kind, **values)
        self.runs.append(run)
        return run


def first_plan(cell):
    """Full tables for one input of each group under its first side state, and spot checks
    of the other inputs, states and paths."""
    plan = Plan(cell)
    leaders = [group[0] for group in groups(cell)]
    followers = [pin for group in groups(cell) for pin in group[1:]]
    clock_states = clock_table_states(cell)
    spot_states = [state for state in one_path_states(cell) if state not in clock_states]
    all_high = tuple(cell.inputs)

    for state in clock_states:
        _table(plan, "evaluate", "CLK", state)
        _table(plan, "precharge", "CLK", state)
    if all_high not in clock_states:
        _table(plan, "precharge", "CLK", all_high)
    for state in spot_states:
        _table(plan, "evaluate", "CLK", state, GRID_CORNERS)
        _table(plan, "precharge", "CLK", state, GRID_CORNERS)

    for pin in leaders:
        first, *others = side_states(cell, pin)
        _table(plan, "late", pin, first)
        _constraints(plan, pin, first)
        for state in others:
            _table(plan, "late", pin, state, GRID_CORNERS)
    for pin in followers:
        for state in side_states(cell, pin):
            _table(plan, "late", pin, state, GRID_CORNERS)

    for kind in PULSES:
        for state in clock_states:
            for i, clock in enumerate(CONSTRAINT_SLEWS):
                for load in CONSTRAINT_LOADS:
                    plan.add(kind, state=state, clock_slew=clock, input_slew=clock, load=load, grid=(i,))

    for pin in (*cell.inputs, "CLK"):
        slews = SLEWS if pin == "CLK" else (PIN_SLEW,)
        for slew in slews:
            plan.add("pin", pin=pin, input_slew=slew, clock_slew=slew)
    for state in LEAKAGE_STATES:
        plan.add("leakage", pin=state, state=_leakage_inputs(cell, state))

    # constraints of the other side states and inputs, tried at the leader's value
    bisections = [run for run in plan.runs if run.kind in CONSTRAINTS]
    for group in groups(cell):
        leader = group[0]
        for pin in group:
            states = side_states(cell, pin)
            for state in states[1:] if pin == leader else states:
                for run in bisections:
                    if run.pin == leader:
                        plan.add("check", pin=pin, state=state, reference=run.id, clock_slew=run.clock_slew,
                                 input_slew=run.input_slew, load=run.load, grid=("check", run.kind))
    return plan


def clock_table_states(cell):
    """States with whole clock-arc tables: the path of each group's first input, every series
    stack, and every state whose side inputs join a conducting path."""
    leaders = [group[0] for group in groups(cell)]
    return [state for state in one_path_states(cell)
            if len(state) > 1 or state[0] in leaders]


def _table(plan, kind, pin, state, points=None):
    points = points or [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    for i, j in points:
        if kind == "late":
            plan.add(kind, pin=pin, state=tuple(state), input_slew=SLEWS[i], load=LOADS[j], grid=(i, j))
        else:
            plan.add(kind, pin=pin, state=tuple(state), clock_slew=SLEWS[i], load=LOADS[j], grid=(i, j))


def _constraints(plan, pin, state):
    for kind in CONSTRAINTS:
        for i, clock in enumerate(CONSTRAINT_SLEWS):
            for j, data in enumerate(CONSTRAINT_SLEWS):
                for load in CONSTRAINT_LOADS:
                    plan.add(kind, pin=pin, state=tuple(state), clock_slew=clock, input_slew=data, load=load,
                             grid=(i, j))


def _leakage_inputs(cell, state):
    if state == "CHIH":
        return paths(cell)[0][:1] if len(paths(cell)[0]) == 1 else _single_input(cell)
    return ()


def _single_input(cell):
    for path in paths(cell):
        if len(path) == 1:
            return path
    return paths(cell)[0]


# deck

class Deck:
    def __init__(self, cell, corner, netlist, models):
        self.cell = cell
        self.corner = corner
        self.netlist = netlist
        self.models = models
        self.vdd = corner.vdd

    def v(self, fraction):
        return f"{fraction * self.vdd:.6g}"

    def header(self):
        ports = " ".join(_node(port) for port in self.cell.ports)
        text = [
            f"ILKA characterisation of {self.cell.name} at {self.corner.name}",
            f'.lib "{self.models}" {self.corner.process}',
            f'.include "{self.netlist}"',
            f".temp {self.corner.temp:g}",
            f"vvpwr vpwr 0 {self.vdd:g}",
            f"vvpb vpb 0 {self.vdd:g}",
            "vvgnd vgnd 0 0",
            "vvnb vnb 0 0",
        ]
        text += [f"v{_node(pin)} {_node(pin)} 0 pwl(0 0 1 0)" for pin in (*self.cell.inputs, "CLK")]
        text += [
            f"xdut {ports} {self.cell.name}",
            f"cload x 0 {LOADS[0] * PF:g}",
            "",
            ".control",
            # every vector of the loops lives in the const plot, so that destroy all keeps it
            "let lo = 0", "let hi = 0", "let mid = 0", "let step = 0", "let at = 0", "let ok = 0",
            "let tol = 0", "let okhi = 0", "let oklo = 0",
        ]
        return text

    def set_waves(self, waves, load, prefix="w"):
        """alter lines for the load and every input source. An edge time is a number of seconds
        or the name of a control vector; the sources change without a reset."""
        lines = [f"alter cload = {load * PF:.6g}"]
        for pin in (*self.cell.inputs, "CLK"):
            n = _node(pin)
            wave = waves.get(pin, Wave())
            level = [self.vdd if wave.start_high else 0.0, 0.0 if wave.start_high else self.vdd]
            points = [f"0 {level[0]:g}"]
            for index, edge in enumerate(wave.edges):
                before, after = level[index % 2], level[(index + 1) % 2]
                if isinstance(edge, str):
                    lines.append(f"let {prefix}_{n}_{index} = {edge} + {wave.duration:.6g}")
                    points += [f"$&{edge} {before:g}", f"$&{prefix}_{n}_{index} {after:g}"]
                else:
                    points += [f"{edge:.6g} {before:g}", f"{edge + wave.duration:.6g} {after:g}"]
            if len(points) == 1:
                points.append(f"1 {level[0]:g}")
            lines.append(f"alter @v{n}[pwl] = [ {' '.join(points)} ]")
        return lines


@dataclass
class Wave:
    start_high: bool = False
    edges: tuple = ()
    duration: float = 1e-11


def _node(pin):
    return pin.lower()


def _high(cell, state):
    return {pin: Wave(start_high=True) for pin in state}


def _tran(stop):
    return f"tran 5p {stop:.6g}"


START = 0.2 * NS


def bracket(run):
    """Bisection bracket in seconds; a CLK pulse is at least one full ramp wide."""
    lo, hi = (value * PS for value in BRACKETS[run.kind])
    if run.kind in PULSES:
        lo = max(lo, ramp(run.clock_slew) + 1 * PS)
    return lo, hi


def spans(run):
    """Edge times of a table, pin or leakage run, and the spans over which supply charge is summed."""
    start = START
    clock = ramp(run.clock_slew)
    data = ramp(run.input_slew)
    if run.kind == "evaluate":
        stop = start + clock + window(run.load)
        return {"edges": (start,), "stop": stop, "charge": (start, stop)}
    if run.kind == "precharge":
        fall = start + clock + window(run.load)
        stop = fall + clock + window(run.load)
        return {"edges": (start, fall), "stop": stop, "charge": (fall, stop)}
    if run.kind == "late":
        # the input arrives after the delay chain has settled, with the keeper on
        rise = start + ramp(SLEWS[0]) + 0.6 * NS
        stop = rise + data + window(run.load)
        return {"edges": (rise,), "stop": stop, "charge": (rise, stop)}
    if run.kind == "pin":
        fall = start + data + 1.5 * NS
        stop = fall + data + 1.5 * NS
        return {"edges": (start, fall), "stop": stop, "charge_rise": (start, fall), "charge_fall": (fall, stop)}
    if run.kind == "leakage":
        return {"edges": (start,), "stop": 20 * NS, "average": (15 * NS, 20 * NS)}
    raise CharacterisationError(f"no spans for run kind {run.kind}")


def run_lines(deck, run, references):
    """ngspice control lines of one run; every figure ends in an `ILKA run name value` line."""
    cell = deck.cell
    v = deck.v
    lines = [f"* {run.id} {run.kind} {run.pin} {' '.join(run.state) or '-'}"]
    start = START
    clock = ramp(run.clock_slew)
    data = ramp(run.input_slew)

    if run.kind in ("evaluate", "precharge"):
        span = spans(run)
        waves = {**_high(cell, run.state), "CLK": Wave(edges=span["edges"], duration=clock)}
        edge = "rise" if run.kind == "evaluate" else "fall"
        lines += deck.set_waves(waves, run.load) + [_tran(span["stop"])]
        lines += _delay(deck, "clk", edge, edge, run.id)
        lines += _charge(run.id, "charge", *span["charge"])

    elif run.kind == "late":
        span = spans(run)
        waves = {**_high(cell, run.state), "CLK": Wave(edges=(start,), duration=ramp(SLEWS[0])),
                 run.pin: Wave(edges=span["edges"], duration=data)}
        lines += deck.set_waves(waves, run.load) + [_tran(span["stop"])]
        lines += _delay(deck, _node(run.pin), "rise", "rise", run.id)
        lines += _charge(run.id, "charge", *span["charge"])

    elif run.kind in BRACKETS:
        lo, hi = bracket(run)
        lines += [f"let lo = {lo:.6g}", f"let hi = {hi:.6g}"]
        lines += ["let at = hi"] + _trial(deck, run, run.kind) + ["let okhi = ok"]
        lines += ["let at = lo"] + _trial(deck, run, run.kind) + ["let oklo = ok"]
        lines += ["let step = 0", f"while step lt {BISECTION_STEPS}", "let mid = (lo + hi) / 2", "let at = mid"]
        lines += _trial(deck, run, run.kind)
        lines += ["if ok", "let hi = mid", "else", "let lo = mid", "end", "let step = step + 1", "end"]
        lines += [f"let {run.id}_hi = hi", f"let {run.id}_lo = lo"]
        lines += [f'echo "ILKA {run.id} lo $&lo"', f'echo "ILKA {run.id} hi $&hi"',
                  f'echo "ILKA {run.id} pass_hi $&okhi"', f'echo "ILKA {run.id} pass_lo $&oklo"']

    elif run.kind == "check":
        # the leader's value must hold for this input, and a value short of the leader's
        # lower end by the sharing tolerance must not
        reference = references[run.reference]
        lines += [f"let tol = {SHARE_FRACTION} * abs({run.reference}_hi)", f"if tol lt {SHARE_PS * PS:.6g}",
                  f"let tol = {SHARE_PS * PS:.6g}", "end"]
        lines += fixed_trial(deck, run, reference.kind, f"{run.reference}_hi", "pass_hi")
        lines += fixed_trial(deck, run, reference.kind, f"{run.reference}_lo - tol", "pass_lo")

    elif run.kind == "pin":
        # the pin toggles while X stays low: inputs with CLK low, CLK with every input low
        span = spans(run)
        rise, fall = span["edges"]
        stop = span["stop"]
        waves = {run.pin: Wave(edges=(rise, fall), duration=data)}
        lines += deck.set_waves(waves, LOADS[0]) + [_tran(stop)]
        node = _node(run.pin)
        lines += [f"meas tran {run.id}_qr integ i(v{node}) from={rise:.6g} to={fall:.6g}",
                  f"meas tran {run.id}_qf integ i(v{node}) from={fall:.6g} to={stop:.6g}",
                  f'echo "ILKA {run.id} pin_rise $&{run.id}_qr"', f'echo "ILKA {run.id} pin_fall $&{run.id}_qf"']
        lines += _charge(run.id, "charge_rise", rise, fall) + _charge(run.id, "charge_fall", fall, stop)

    elif run.kind == "leakage":
        span = spans(run)
        begin, end = span["average"]
        waves = {**_high(cell, run.state)}
        if run.pin in ("CHIL", "CHIH"):
            waves["CLK"] = Wave(edges=span["edges"], duration=ramp(SLEWS[1]))
        lines += deck.set_waves(waves, LOADS[0]) + [_tran(span["stop"])]
        lines += [f"meas tran {run.id}_ip avg i(vvpwr) from={begin:.6g} to={end:.6g}",
                  f"meas tran {run.id}_ib avg i(vvpb) from={begin:.6g} to={end:.6g}",
                  f"let {run.id}_i = -({run.id}_ip + {run.id}_ib)",
                  f'echo "ILKA {run.id} current $&{run.id}_i"']
    else:
        raise CharacterisationError(f"unknown run kind {run.kind}")

    lines.append("destroy all")
    return lines


def _delay(deck, trigger, trigger_edge, target_edge, run_id):
    v = deck.v
    if target_edge == "rise":
        slew = (f"meas tran {run_id}_s trig v(x) val={v(SLEW_LOW)} rise=1 "
                f"targ v(x) val={v(SLEW_HIGH)} rise=1")
    else:
        slew = (f"meas tran {run_id}_s trig v(x) val={v(SLEW_HIGH)} fall=1 "
                f"targ v(x) val={v(SLEW_LOW)} fall=1")
    return [
        f"meas tran {run_id}_d trig v({trigger}) val={v(DELAY_THRESHOLD)} {trigger_edge}=1 "
        f"targ v(x) val={v(DELAY_THRESHOLD)} {target_edge}=1",
        slew,
        f'echo "ILKA {run_id} delay $&{run_id}_d"',
        f'echo "ILKA {run_id} slew $&{run_id}_s"',
    ]


def _charge(run_id, name, begin, end):
    return [
        f"meas tran {run_id}_{name}_p integ i(vvpwr) from={begin:.6g} to={end:.6g}",
        f"meas tran {run_id}_{name}_b integ i(vvpb) from={begin:.6g} to={end:.6g}",
        f"let {run_id}_{name} = -({run_id}_{name}_p + {run_id}_{name}_b)",
        f'echo "ILKA {run_id} {name} $&{run_id}_{name}"',
    ]


def fixed_trial(deck, run, kind, value, name):
    """One trial of a constraint at a value (seconds, or an expression of control vectors),
    printed as 1 if the cell works and 0 if not."""
    return [f"let at = {value}", *_trial(deck, run, kind), f'echo "ILKA {run.id} {name} $&ok"']


# time given to the output to settle after the last edge of a trial, and to the first
# evaluation of a precharge-time trial, at the least; a heavier load takes its output window
SETTLE = 1.0 * NS
EVALUATION = 0.8 * NS


def _trial(deck, run, kind):
    """One simulation at the constraint value in the vector `at`, leaving 1 in `ok` if the cell works.
    Edge times follow `at`, so that a trial is no longer than its value needs."""
    cell = deck.cell
    v = deck.v
    clock = ramp(run.clock_slew)
    data = ramp(run.input_slew)
    n = run.id
    settle = max(SETTLE, window(run.load))
    lines = [f"let {n}_late = at", f"if {n}_late lt 0", f"let {n}_late = 0", "end",
             f"let {n}_early = 0 - at", f"if {n}_early lt 0", f"let {n}_early = 0", "end"]

    def waves(**extra):
        return deck.set_waves({**_high(cell, run.state), **extra}, run.load, prefix=n)

    if kind == "setup":
        # the input falls, its mid-point `at` before the clock's
        lines += [f"let {n}_clock = {START + data:.6g} + {n}_late",
                  f"let {n}_input = {n}_clock + {clock / 2 - data / 2:.6g} - at",
                  f"let {n}_stop = {n}_clock + {clock + data + settle:.6g} + {n}_early"]
        lines += waves(CLK=Wave(edges=(f"{n}_clock",), duration=clock),
                       **{run.pin: Wave(start_high=True, edges=(f"{n}_input",), duration=data)})
        lines += [f"tran 5p $&{n}_stop", f"meas tran {n}_pk max v(x) from=$&{n}_clock to=$&{n}_stop",
                  f"if {n}_pk lt {v(LOW_LEVEL)}", "let ok = 1", "else", "let ok = 0", "end"]

    elif kind == "hold":
        # the input, high at the clock edge, falls `at` after it
        lines += [f"let {n}_clock = {START + data:.6g} + {n}_early",
                  f"let {n}_input = {n}_clock + {clock / 2 - data / 2:.6g} + at",
                  f"let {n}_stop = {n}_clock + {clock + data + settle:.6g} + {n}_late",
                  f"let {n}_last = {n}_stop - {10 * PS:.6g}"]
        lines += waves(CLK=Wave(edges=(f"{n}_clock",), duration=clock),
                       **{run.pin: Wave(start_high=True, edges=(f"{n}_input",), duration=data)})
        lines += [f"tran 5p $&{n}_stop", f"meas tran {n}_end find v(x) at=$&{n}_last",
                  f"if {n}_end gt {v(HIGH_LEVEL)}", "let ok = 1", "else", "let ok = 0", "end"]

    elif kind == "window":
        # the input rises `at` before the clock falls and must still raise X to 90%
        lines += [f"let {n}_fall = {START + clock + data + 100 * PS:.6g} + {n}_late",
                  f"let {n}_input = {n}_fall + {clock / 2 - data / 2:.6g} - at",
                  f"let {n}_stop = {n}_fall + {clock + settle:.6g}"]
        lines += waves(CLK=Wave(edges=(START, f"{n}_fall"), duration=clock),
                       **{run.pin: Wave(edges=(f"{n}_input",), duration=data)})
        lines += [f"tran 5p $&{n}_stop", f"meas tran {n}_pk max v(x) from={START:.6g} to=$&{n}_stop",
                  f"if {n}_pk gt {v(HIGH_LEVEL)}", "let ok = 1", "else", "let ok = 0", "end"]

    elif kind == "pulse_high":
        # a set-up input and a CLK high phase `at` long between mid-points
        lines += [f"let {n}_fall = {START:.6g} + at", f"let {n}_stop = {n}_fall + {clock + settle:.6g}"]
        lines += waves(CLK=Wave(edges=(START, f"{n}_fall"), duration=clock))
        lines += [f"tran 5p $&{n}_stop", f"meas tran {n}_pk max v(x) from={START:.6g} to=$&{n}_stop",
                  f"if {n}_pk gt {v(HIGH_LEVEL)}", "let ok = 1", "else", "let ok = 0", "end"]

    elif kind == "pulse_low":
        # X high from a first evaluation, the inputs fall with CLK, and after a low phase
        # `at` long the second evaluation, with every input low, must keep X low
        fall = START + clock + max(EVALUATION, window(run.load))
        lines += [f"let {n}_rise = {fall:.6g} + at",
                  f"let {n}_middle = {n}_rise + {clock / 2:.6g}",
                  f"let {n}_stop = {n}_rise + {clock + settle:.6g}",
                  f"let {n}_last = {n}_stop - {10 * PS:.6g}"]
        falling = {name: Wave(start_high=True, edges=(fall,), duration=clock) for name in run.state}
        lines += deck.set_waves({**falling, "CLK": Wave(edges=(START, fall, f"{n}_rise"), duration=clock)},
                                run.load, prefix=n)
        lines += [f"tran 5p $&{n}_stop",
                  f"meas tran {n}_dyn find v(xdut.dyn) at=$&{n}_middle",
                  f"meas tran {n}_end find v(x) at=$&{n}_last"]
        conditions = [f"{n}_dyn gt {v(HIGH_LEVEL)}", f"{n}_end lt {v(LOW_LEVEL)}"]
        if "clkbd" in cell.nets:
            lines.append(f"meas tran {n}_bd find v(xdut.clkbd) at=$&{n}_middle")
            conditions.append(f"{n}_bd gt {v(HIGH_LEVEL)}")
        lines += ["let ok = 0", "if (" + ") and (".join(conditions) + ")", "let ok = 1", "end"]
    else:
        raise CharacterisationError(f"no trial for {kind}")

    lines.append("destroy all")
    return lines


def deck_text(cell, corner, runs, netlist, models):
    deck = Deck(cell, corner, netlist, models)
    references = {run.id: run for run in runs}
    text = deck.header()
    for run in runs:
        text += run_lines(deck, run, references)
    text += [".endc", ".end", ""]
    return "\n".join(text)


def expected(runs):
    return [(run.id, name) for run in runs for name in run.figures()]


# analysis

def agrees(value, reference):
    """Within the sharing tolerance: 5% of the reference or 2 ps."""
    return abs(value - reference) <= max(SHARE_FRACTION * abs(reference), SHARE_PS * PS / NS)


def worst(candidates):
    """The candidate with the greatest delay; ties keep the first."""
    if not candidates:
        raise CharacterisationError("no candidate to pick the worst from")
    best = candidates[0]
    for candidate in candidates[1:]:
        if candidate["delay"] > best["delay"]:
            best = candidate
    return best


class Results:
    """Figures of one cell at one corner, in Liberty units (ns, pF, pJ, nW)."""

    def __init__(self, cell, corner):
        self.cell = cell
        self.corner = corner
        self.points = {}
        self.bisections = {}
        self.taken_at = {}
        self.checks = {}
        self.pins = {}
        self.leakage = {}
        self.leakage_inputs = {}
        self.own = {}
        self.pin_slew = PIN_SLEW
        self.runs = 0
        self.simulations = 0
        self.seconds = 0.0

    def add(self, runs, values):
        self.runs += len(runs)
        self.simulations += sum(simulations(run) for run in runs)
        vdd = self.corner.vdd
        for run in runs:
            get = lambda name: values[run.id, name]
            if run.kind in ("evaluate", "precharge", "late"):
                begin, end = spans(run)["charge"]
                energy = vdd * get("charge") - self._leak(run) * (end - begin)
                if run.kind != "precharge":
                    energy -= run.load * PF * vdd ** 2
                figure = {"delay": get("delay") / NS, "slew": get("slew") / NS, "energy": energy / PF}
                if figure["slew"] <= 0:
                    raise CharacterisationError(f"{self._where(run)}: slew {figure['slew']} ns is not positive")
                key = (run.kind, run.pin, run.state, run.grid)
                self.points[key] = figure
            elif run.kind in PULSES and get("pass_hi") == 1 and get("pass_lo") == 1:
                # the narrowest full-swing pulse is one ramp wide, as the kit's tables have it
                self._bisected(run, bracket(run)[0] / NS)
            elif run.kind in BRACKETS:
                if get("pass_hi") != 1 or get("pass_lo") != 0:
                    low, high = (value / PS for value in bracket(run))
                    raise CharacterisationError(
                        f"{self._where(run)}: {run.kind} is not inside {low:g} to {high:g} ps "
                        f"(works at the upper end: {get('pass_hi'):g}, at the lower end: {get('pass_lo'):g})")
                self._bisected(run, get("hi") / NS)
            elif run.kind == "check":
                # shared only where the leader's value works at every load and no load works short of it
                works, short = get("pass_hi") == 1, get("pass_lo") == 1
                before = self.checks.get((run.grid[1], run.pin, run.state), (True, False))
                self.checks[run.grid[1], run.pin, run.state] = (before[0] and works, before[1] or short)
            elif run.kind == "pin":
                span = spans(run)
                leak = self._leak(run)
                rise = -get("pin_rise") / vdd / PF
                fall = get("pin_fall") / vdd / PF
                energy_rise = (vdd * get("charge_rise") - leak * _length(span["charge_rise"])) / PF
                energy_fall = (vdd * get("charge_fall") - leak * _length(span["charge_fall"])) / PF
                self.pins[run.pin, run.input_slew] = {"rise": rise, "fall": fall,
                                                      "energy_rise": energy_rise, "energy_fall": energy_fall}
            elif run.kind == "leakage":
                self.leakage[run.pin] = vdd * get("current") * 1e9
                self.leakage_inputs[run.pin] = run.state

    def _bisected(self, run, value):
        """Keep the greatest value over the loads, and the loads that gave it."""
        key = (run.kind, run.pin, run.state, run.grid)
        if key not in self.bisections or value > self.bisections[key]:
            self.bisections[key] = value
            self.taken_at[key] = {run.load}
        elif value == self.bisections[key]:
            self.taken_at[key].add(run.load)

    def _leak(self, run):
        # leakage power of the resting states, once known; a few nW against pJ per edge
        return max(self.leakage.values(), default=0.0) * 1e-9

    def _where(self, run):
        return f"{self.cell.name} at {self.corner.name}, {run.id} ({run.kind} {run.pin} {' '.join(run.state)})"

    def table(self, kind, pin, states):
        """Per grid point, the figures of the slowest state."""
        return self._grid(self.points, kind, pin, states, (len(SLEWS), len(LOADS)), worst)

    def _grid(self, store, kind, pin, states, shape, pick):
        rows = []
        for i in range(shape[0]):
            row = []
            for j in range(shape[1]):
                found = [store[kind, pin, state, (i, j)] for state in states if (kind, pin, state, (i, j)) in store]
                if not found:
                    raise CharacterisationError(f"{self.cell.name} at {self.corner.name}: no {kind} of {pin} at {i},{j}")
                row.append(pick(found))
            rows.append(row)
        return rows

    def full(self, kind, pin):
        """States with a whole table of this arc."""
        middle = (len(SLEWS) // 2, len(LOADS) // 2)
        return sorted({key[2] for key in self.points if key[0] == kind and key[1] == pin and key[3] == middle})

    def _leader(self, pin):
        for group in groups(self.cell):
            if pin in group:
                return group[0]
        raise CharacterisationError(f"{pin} is not an input of {self.cell.name}")

    def clock_table(self, kind):
        return self.table(kind, "CLK", self.full(kind, "CLK"))

    def late_table(self, pin):
        source = pin if self.full("late", pin) else self._leader(pin)
        return self.table("late", source, self.full("late", source))

    def constraint_table(self, kind, pin):
        own = sorted({key[2] for key in self.bisections if key[0] == kind and key[1] == pin and key[3] == (0, 0)})
        source = pin if own else self._leader(pin)
        return self.constraint(kind, source, sorted({key[2] for key in self.bisections
                                                     if key[0] == kind and key[1] == source}))

    def pulse(self, kind):
        """Per CLK slew, the greatest pulse width over the states."""
        found = [[value for key, value in self.bisections.items() if key[0] == kind and key[3] == (i,)]
                 for i in range(len(CONSTRAINT_SLEWS))]
        if not all(found):
            raise CharacterisationError(f"{self.cell.name} at {self.corner.name}: no {kind} at some CLK slew")
        return [max(values) for values in found]

    def loads_taken(self, kind):
        """Loads (pF) at which some value of one kind of constraint was greater than at the other
        load; empty where every value is the same at both."""
        return sorted({next(iter(loads)) for key, loads in self.taken_at.items()
                       if key[0] == kind and len(loads) == 1})

    def constraint(self, kind, pin, states):
        """Per grid point, the greatest constraint over the states."""
        size = len(CONSTRAINT_SLEWS)
        return self._grid(self.bisections, kind, pin, states, (size, size), max)


def _length(span):
    return span[1] - span[0]


def follower_agrees(results, kind, pin, leader, states, leader_states):
    """A follower shares its leader's table when all four grid corners agree in delay and slew."""
    table = results.table(kind, leader, leader_states)
    for i, j in GRID_CORNERS:
        spot = worst([results.points[kind, pin, state, (i, j)] for state in states])
        reference = table[i][j]
        if not (agrees(spot["delay"], reference["delay"]) and agrees(spot["slew"], reference["slew"])):
            return False
    return True


def covered(results, kind, pin, state, states):
    """A path or side state that was only spot-checked is covered where it is nowhere slower
    than the table of the others."""
    table = results.table(kind, pin, states)
    for i, j in GRID_CORNERS:
        spot = results.points[kind, pin, state, (i, j)]
        reference = table[i][j]["delay"]
        if spot["delay"] > reference and not agrees(spot["delay"], reference):
            return False
    return True


def second_plan(cell, results, first):
    """Full tables for every input, side state or path that the spot checks set apart."""
    plan = Plan(cell)
    offset = len(first.runs)
    own = {}
    for kind in ("evaluate", "precharge"):
        full = results.full(kind, "CLK")
        for state in one_path_states(cell):
            if state not in full and not covered(results, kind, "CLK", state, full):
                _table(plan, kind, "CLK", state)
                own[f"{kind} with {' '.join(state)} high"] = {kind: True}

    for group in groups(cell):
        leader = group[0]
        for pin in group:
            states = side_states(cell, pin)
            if pin == leader:
                full = results.full("late", pin)
                for state in states[1:]:
                    late = not covered(results, "late", pin, state, full)
                    constraints = not all(results.checks[kind, pin, state][0] for kind in CONSTRAINTS)
                    if late:
                        _table(plan, "late", pin, state)
                    if constraints:
                        _constraints(plan, pin, state)
                    if late or constraints:
                        own[f"{pin} with {' '.join(state) or 'nothing'} high"] = {"late": late,
                                                                                  "constraints": constraints}
                continue

            # a follower shares only if it agrees both ways, in delay and in each constraint
            late = follower_agrees(results, "late", pin, leader, states, results.full("late", leader))
            checks = all(results.checks[kind, pin, state] == (True, False)
                         for kind in CONSTRAINTS for state in states)
            own[pin] = {"late": not late, "constraints": not checks}
            for state in states:
                if not late:
                    _table(plan, "late", pin, state)
                if not checks:
                    _constraints(plan, pin, state)

    plan.runs = [replace(run, id=f"r{offset + index}") for index, run in enumerate(plan.runs)]
    return plan, own


# driver

def simulate(cell, corner, runs, folder, netlist, name):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text(cell, corner, runs, os.path.relpath(netlist, folder), spice.models()))
    usage = os.times()
    text = spice.run(deck)
    after = os.times()
    seconds = (after.children_user - usage.children_user) + (after.children_system - usage.children_system)
    return spice.results(text, expected(runs), source=str(deck)), seconds


def characterise(cell, corner, netlist, folder):
    first = first_plan(cell)
    results = Results(cell, corner)

    # leakage first, so that the energies can take it off
    values, seconds = simulate(cell, corner, first.runs, folder, netlist, "first")
    results.seconds += seconds
    leakage = [run for run in first.runs if run.kind == "leakage"]
    results.add(leakage, values)
    results.add([run for run in first.runs if run.kind != "leakage"], values)

    second, own = second_plan(cell, results, first)
    if second.runs:
        values, seconds = simulate(cell, corner, second.runs, folder, netlist, "second")
        results.seconds += seconds
        results.add(second.runs, values)
    results.own = own
    return results


def areas(lef):
    text = Path(lef).read_text()
    found = {}
    for name, width, height in re.findall(r"^MACRO (\S+)\n.*?^\s*SIZE ([\d.]+) BY ([\d.]+) ;", text, re.M | re.S):
        found[name] = float(width) * float(height)
    return found


def _job(name, corner, netlists, work):
    cell = CELLS[name]
    netlist = Path(netlists) / f"{name}.spice"
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist} is missing; run signoff extract signoff/ilka.toml first")
    return characterise(cell, corner, netlist.resolve(), Path(work) / name / corner.name)


def main(argv=None):
    from . import liberty

    parser = argparse.ArgumentParser(prog="python -m ilka.characterise",
                                     description="characterise the extracted cells with ngspice and write Liberty")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="build/lef/ilka.lef")
    parser.add_argument("--to", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--corner", action="append", help="only this corner (default: every corner of the specification)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the cores this process may use)")
    args = parser.parse_args(argv)

    chosen = [corner for corner in corners() if not args.corner or corner.name in args.corner]
    if args.corner and len(chosen) != len(args.corner):
        sys.exit(f"unknown corner among {', '.join(args.corner)}")
    unknown = [name for name in args.cells if name not in CELLS]
    if unknown:
        sys.exit(f"no cell named {', '.join(unknown)} in the cell table")
    sizes = areas(args.lef)
    missing = [name for name in args.cells if name not in sizes]
    if missing:
        sys.exit(f"{args.lef} has no MACRO for {', '.join(missing)}")

    # stale libraries must not outlive a failed run
    target = Path(args.to)
    target.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        (target / f"{liberty.library_name(corner)}.lib").unlink(missing_ok=True)

    begun = time.monotonic()
    jobs = [(name, corner) for corner in chosen for name in args.cells]
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {job: pool.submit(_job, *job, args.netlists, args.work) for job in jobs}
        done = {}
        failed = []
        for job, future in futures.items():
            try:
                done[job] = future.result()
            except (CharacterisationError, spice.SimulationError) as error:
                failed.append(f"{job[0]} at {job[1].name}: {error}")
    if failed:
        sys.exit("characterisation FAILED, nothing written to " + str(target) + "\n" + "\n".join(failed))

    for corner in chosen:
        liberty.write(target / f"{liberty.library_name(corner)}.lib", corner,
                      [(done[name, corner], sizes[name]) for name in args.cells])

    lines = [f"{'cell':<18} {'corner':<14} {'transients':>10} {'core-s':>7}  own tables after the spot checks"]
    for (name, corner), results in done.items():
        own = [pin for pin, flags in results.own.items() if any(flags.values())]
        lines.append(f"{name:<18} {corner.name:<14} {results.simulations:>10} {results.seconds:7.1f}  "
                     f"{', '.join(own) or '-'}")

    # the loads at which some entry of each kind was the greater
    lines += ["", f"{'cell':<18} {'corner':<14} constraints and pulse widths taken at (fF)"]
    for (name, corner), results in done.items():
        taken = [f"{kind} " + (" and ".join(f"{load * 1000:g}" for load in results.loads_taken(kind)) or "either")
                 for kind in (*CONSTRAINTS, *PULSES)]
        lines.append(f"{name:<18} {corner.name:<14} {', '.join(taken)}")
    lines.append(f"elapsed {time.monotonic() - begun:.1f} s with {args.jobs} processes")
    text = "\n".join(lines) + "\n"
    (target / "characterise.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
