import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

from . import spice
from .characterise import corners

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "hold.sp"
CELLS = ("ilka_dor8_ck_1", "ilka_dor8_dk_1", "ilka_dao21_dk_1")
# the dk cells weaken the outer keeper only, because the gate of the inner one loads X
KEEPERS = ("xMK", "xMK1")

# the specification's hold-level row, and the spare that the sizing rule allows at ff_100C_1v95
HOLD_LEVEL = 0.35
SPARE = 0.025
BINDING = "ff_100C_1v95"

# the half-keeper fault halves the outer keeper of this cell; it must leave the level at least
# two bench steps (ten halvings of VDD) under the row
FAULT_CELL = "ilka_dor8_dk_1"
FAULT_KEEPER = "xMK1"
STEP = 1 / 1024
FAULT_STEPS = 2

FIGURE = re.compile(r"^(level_vdd|rest_vdd) = ([-+0-9.eE]+)$")


class SizingError(RuntimeError):
    pass


def with_keeper_length(netlist, length, by_cell=None):
    """The schematic with every keeper at the given length, or at its cell's length in by_cell;
    nothing else changes."""
    lines = []
    found = 0
    here = length
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            here = (by_cell or {}).get(words[1], length)
        if words and words[0] in KEEPERS:
            line, count = re.subn(r"\bl=[0-9.]+", f"l={here:g}", line)
            if count != 1:
                raise SizingError(f"keeper line without one length: {line}")
            found += 1
        lines.append(line)
    if found == 0:
        raise SizingError("the netlist has no keeper devices")
    return "\n".join(lines) + "\n"


def with_half_outer_keeper(netlist):
    """The netlist with the outer keeper of FAULT_CELL at half its width, as the half-keeper fault draws it."""
    lines = []
    found = 0
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == FAULT_CELL
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0] == FAULT_KEEPER:
            widths = re.findall(r"\bw=([0-9.]+)", line)
            if len(widths) != 1:
                raise SizingError(f"outer keeper line without one width: {line}")
            line = re.sub(r"\bw=[0-9.]+", f"w={float(widths[0]) / 2:g}", line)
            found += 1
        lines.append(line)
    if found != 1:
        raise SizingError(f"{FAULT_CELL} has {found} outer keepers {FAULT_KEEPER} where one was expected")
    return "\n".join(lines) + "\n"


def deck(netlist_path, corner, models):
    body = BENCH.read_text().split("\n", 1)[1]
    return "\n".join([
        f"ILKA keeper sizing, hold bench at {corner.name}",
        f'.lib "{models}" {corner.process}',
        f'.include "{netlist_path}"',
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        body,
    ])


def levels(text, source):
    """Hold levels by cell from the bench's printout, whose cells echo their names in order."""
    cell = None
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if line in CELLS:
            cell = line
            continue
        match = FIGURE.match(line)
        if match and match.group(1) == "level_vdd":
            if cell is None or cell in found:
                raise SizingError(f"{source}: a hold level that belongs to no cell, or twice to {cell}")
            found[cell] = float(match.group(2))
    missing = [name for name in CELLS if name not in found]
    if missing:
        raise SizingError(f"{source}: no hold level for {', '.join(missing)}")
    return found


def length_of(step, cell):
    """The keeper length of a cell at a step of the sweep, which holds one length for each cell."""
    return step[CELLS.index(cell)]


def folder(step):
    return "l" + "_".join(f"{value:g}" for value in step)


def run(step, corner, schematic, where, fault=False):
    where.mkdir(parents=True, exist_ok=True)
    netlist = where / "netlist.spice"
    text = with_keeper_length(Path(schematic).read_text(), step[0], dict(zip(CELLS, step)))
    netlist.write_text(with_half_outer_keeper(text) if fault else text)
    path = where / "hold.spice"
    path.write_text(deck(netlist.name, corner, spice.models()))
    return levels(spice.run(path), str(path))


def meets(table, step, cell, corner_names):
    return all(table[step, name] is not None and table[step, name][cell] >= HOLD_LEVEL for name in corner_names)


def choose(table, steps, corner_names):
    """For each cell, the step with the longest (weakest) keeper whose hold level meets the row at every
    corner. A run that ngspice stopped (None in the table) meets nothing."""
    chosen = {}
    for cell in CELLS:
        meeting = [step for step in steps if meets(table, step, cell, corner_names)]
        chosen[cell] = max(meeting, key=lambda step: length_of(step, cell)) if meeting else None
    return chosen


def next_longer(steps, step, cell):
    longer = [other for other in steps if length_of(other, cell) > length_of(step, cell)]
    return min(longer, key=lambda other: length_of(other, cell)) if longer else None


def spare(table, cell, step):
    return round(table[step, BINDING][cell] / HOLD_LEVEL - 1, 9)


def fault_steps(level):
    """Whole bench steps by which the faulted level lies under the row (negative: over it)."""
    return round((HOLD_LEVEL - level) / STEP, 6)


def problems(table, steps, corner_names, chosen, fault_level=None):
    """What stops the sizing: no length meets the row, the next longer keeper has no figure, so the
    choice is not shown to be the weakest, or the chosen one has too much to spare."""
    found = []
    for cell in CELLS:
        step = chosen[cell]
        after = next_longer(steps, step, cell) if step is not None else None
        if step is None:
            found.append(f"{cell}: no length in the sweep meets {HOLD_LEVEL} VDD at every corner")
        elif after is not None and any(table[after, name] is None for name in corner_names):
            found.append(f"{cell}: ngspice stopped a run of the next longer keeper ({length_of(after, cell):g} um), "
                         f"so {length_of(step, cell):g} um is not shown to be the weakest that meets the row")
        elif BINDING not in corner_names:
            found.append(f"{cell}: the sweep did not run {BINDING}, where the spare is judged")
        elif spare(table, cell, chosen[cell]) > SPARE:
            found.append(f"{cell}: {spare(table, cell, chosen[cell]):.1%} to spare at {BINDING}, beyond the "
                         f"{SPARE:.1%} allowed; sweep a finer grid of lengths")
    if fault_level is None and chosen[FAULT_CELL] is not None:
        found.append(f"{FAULT_CELL}: no hold level with the half-width outer keeper")
    return found


def report(table, steps, corner_names, chosen, fault_level=None):
    lines = [f"hold level (VDD) against keeper length, bench {BENCH.relative_to(ROOT)} on the schematic", ""]
    header = f"{'cell':<18} {'length um':>9} " + " ".join(f"{name:>13}" for name in corner_names)
    for cell in CELLS:
        lines.append(header)
        for step in sorted(steps, key=lambda step: length_of(step, cell)):
            mark = "  chosen" if chosen[cell] == step else ""
            values = " ".join(f"{table[step, name][cell]:13.4f}" if table[step, name] is not None else f"{'stopped':>13}"
                              for name in corner_names)
            lines.append(f"{cell:<18} {length_of(step, cell):9.3f} {values}{mark}")
        if chosen[cell] is None:
            lines.append(f"{cell}: no length in the sweep meets {HOLD_LEVEL} VDD at every corner")
        elif BINDING in corner_names:
            left = spare(table, cell, chosen[cell])
            verdict = "within" if left <= SPARE else "beyond"
            lines.append(f"{cell}: {left:.1%} to spare at {BINDING}, {verdict} the {SPARE:.1%} allowed")
        if cell == FAULT_CELL and fault_level is not None:
            under = fault_steps(fault_level)
            verdict = "a listed miss" if under < FAULT_STEPS else "caught"
            lines.append(f"{cell} with the outer keeper at half width (fault half_keeper): {fault_level:.4f} VDD "
                         f"at {BINDING}, {under:.1f} bench steps of VDD/1024 under the row, {verdict} "
                         f"({FAULT_STEPS} steps needed)")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilka.sizing",
                                     description="sweep the keeper length of the central cells against the hold level")
    for cell in CELLS:
        parser.add_argument(f"--{cell}", type=float, nargs="+", required=True, metavar="LENGTH",
                            help=f"keeper lengths of {cell} in um, as many as for every other cell")
    parser.add_argument("--schematic", default="spice/ilka.spice")
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--to", help="also write the report here")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args(argv)

    # each cell's keeper is swept on a list of its own. The AO21's pull-down conducts far less at
    # a DC input level than the OR8's and asks for a much longer keeper, and a 0.42 um keeper
    # leaves out lengths at which the kit's ss model stops ngspice (doc/cells.rst, Sizing).
    lists = [getattr(args, cell) for cell in CELLS]
    if len({len(lengths) for lengths in lists}) != 1:
        parser.error("give each cell as many keeper lengths as every other")
    steps = list(zip(*lists))
    chosen_corners = corners()
    names = [corner.name for corner in chosen_corners]
    jobs = [(step, corner) for step in steps for corner in chosen_corners]
    table = {}
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {(step, corner.name): pool.submit(run, step, corner, args.schematic,
                                                    Path(args.work) / folder(step) / corner.name)
                   for step, corner in jobs}
        for key, future in futures.items():
            try:
                table[key] = future.result()
            except spice.SimulationError as error:
                table[key] = None
                failed.append(f"lengths {', '.join(f'{value:g}' for value in key[0])} um at {key[1]}: {error}")

    chosen = choose(table, steps, names)
    fault_level = None
    if chosen[FAULT_CELL] is not None and BINDING in names:
        corner = next(corner for corner in chosen_corners if corner.name == BINDING)
        step = chosen[FAULT_CELL]
        try:
            fault_level = run(step, corner, args.schematic, Path(args.work) / folder(step) / f"{BINDING}_half_keeper",
                              fault=True)[FAULT_CELL]
        except (SizingError, spice.SimulationError) as error:
            sys.exit(f"sizing FAILED\nhalf-width outer keeper at {BINDING}: {error}")

    text = report(table, steps, names, chosen, fault_level)
    if failed:
        text += "\nruns that ngspice stopped, which meet nothing:\n" + "\n".join(failed) + "\n"
    print(text, end="")
    if args.to:
        command = "command: python -m ilka.sizing" + "".join(
            f" --{cell} {' '.join(f'{value:g}' for value in lengths)}" for cell, lengths in zip(CELLS, lists)) + "\n"
        Path(args.to).write_text(command + text)
    stopped = problems(table, steps, names, chosen, fault_level)
    if stopped:
        sys.exit("sizing FAILED\n" + "\n".join(stopped))


if __name__ == "__main__":
    main()
