#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from ilka import characterise as ch  # noqa: E402
from ilka import spice  # noqa: E402

NETLISTS = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "shuttle_spice"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CELL = "ilka_dor8_dk_1"
SLOW = "ilka_dor8_dk_1_slow"
SLICE_CELLS = ("ilka_dor8_dk_1", "ilka_dao21_dk_1")
STAGES = 16
SLOWED = 8
CHAIN_CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
SLICE_CORNER = "ff_100C_1v95"

EDGE = 0.04
LOAD = 5e-15
START = 0.5e-9
CHAIN_HIGH = 7e-9
CHAIN_STOP = 14e-9
CHAIN_STEP = 5e-12
HOLD = 10e-6
SETTLE = 2e-9
SLICE_STEP = 2e-9

DEVICE = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$")
SIZE = re.compile(r"(\w+)=(\S+)")


def corner(name):
    return {found.name: found for found in ch.corners()}[name]


def netlist(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        raise spice.SimulationError(f"{path.relative_to(ROOT)} is missing, run signoff extract signoff/ilka.toml")
    return path


def kit():
    path = Path(os.environ.get("PDK_ROOT", "")) / KIT
    if not path.is_file():
        raise spice.SimulationError(f"no kit netlist at $PDK_ROOT/{KIT}")
    return path


def slowed(text):
    """The OR8 netlist renamed to SLOW, with every finger of its output pull-up MXP (hvt pfet, gate dyn,
    drain or source X) at half width. Areas halve and perimeters lose the old width, as for a narrower device of equal length."""
    lines = []
    found = 0
    for line in text.splitlines():
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source, body, model, rest = match.groups()
            if model == "sky130_fd_pr__pfet_01v8_hvt" and gate == "dyn" and "X" in (drain, source):
                sizes = {key: float(value) for key, value in SIZE.findall(rest)}
                width = sizes["w"]
                sizes.update({"w": width / 2, "ad": sizes["ad"] / 2, "as": sizes["as"] / 2,
                              "pd": sizes["pd"] - width, "ps": sizes["ps"] - width})
                sizes = " ".join(f"{key}={value:.6g}" for key, value in sizes.items())
                line = f"{name} {drain} {gate} {source} {body} {model} {sizes}"
                found += 1
        lines.append(line)
    if found == 0:
        raise spice.SimulationError(f"{CELL} has no output pull-up")
    text = "\n".join(lines) + "\n"
    return re.sub(rf"^(\.subckt|\.ends) {CELL}\b", rf"\1 {SLOW}", text, flags=re.MULTILINE)


def header(title, where, includes):
    return [f"ILKA shuttle {title} at {where.name}",
            f'.lib "{spice.models()}" {where.process}',
            *[f'.include "{path}"' for path in includes],
            f'.include "{kit()}"',
            f".temp {where.temp:g}",
            f"vvpwr vpwr 0 {where.vdd:g}",
            "vvgnd vgnd 0 0"]


def clock(rise, high, vdd):
    ramp = ch.ramp(EDGE)
    fall = rise + high
    return (f"vclk clk 0 pwl(0 0 {rise:.6g} 0 {rise + ramp:.6g} {vdd:g} "
            f"{fall:.6g} {vdd:g} {fall + ramp:.6g} 0)")


# clock-edge chain

def chain_lines(prefix, cell_of):
    grounded = " ".join(["vgnd"] * 7)
    clocks = ["clk"] + [f"{prefix}{stage}" for stage in range(1, STAGES)]
    lines = [f"* {prefix} stages"]
    for stage in range(1, STAGES + 1):
        lines.append(f"x{prefix}{stage} vpwr {grounded} {clocks[stage - 1]} vgnd vgnd vpwr vpwr "
                     f"{prefix}{stage} {cell_of(stage)}")
    lines += [f"c{prefix}{STAGES} {prefix}{STAGES} 0 {LOAD:g}",
              f"x{prefix}xor {prefix}1 {prefix}{STAGES} vgnd vgnd vpwr vpwr {prefix}pulse sky130_fd_sc_hd__xor2_1",
              f"c{prefix}pulse {prefix}pulse 0 {LOAD:g}"]
    return lines


def crossing(name, trigger, trigger_edge, target, target_edge, half):
    return (f"meas tran {name} trig v({trigger}) val={half} {trigger_edge} "
            f"targ v({target}) val={half} {target_edge}")


def chain_measures(prefix, vdd):
    half = f"{vdd / 2:g}"
    first, last, pulse = f"{prefix}1", f"{prefix}{STAGES}", f"{prefix}pulse"
    vectors = {
        "pulse": crossing(f"{prefix}_pulse", pulse, "rise=1", pulse, "fall=1", half),
        "precharge": crossing(f"{prefix}_precharge", pulse, "rise=2", pulse, "fall=2", half),
        "xor_launch": crossing(f"{prefix}_xor_launch", first, "rise=1", pulse, "rise=1", half),
        "xor_arrival": crossing(f"{prefix}_xor_arrival", last, "rise=1", pulse, "fall=1", half),
    }
    source = "clk"
    for stage in range(1, STAGES + 1):
        node = f"{prefix}{stage}"
        vectors[f"delay{stage}"] = crossing(f"{prefix}_delay{stage}", source, "rise=1", node, "rise=1", half)
        vectors[f"precharge{stage}"] = crossing(f"{prefix}_precharge{stage}", source, "fall=1", node, "fall=1", half)
        source = node
    lines = list(vectors.values())

    later = range(2, STAGES + 1)
    for name, figure in (("sum", "delay"), ("precharge_sum", "precharge")):
        lines.append(f"let {prefix}_{name} = " + " + ".join(f"{prefix}_{figure}{stage}" for stage in later))
        vectors[name] = None
    lines += [f'echo "ILKA {prefix} {name} $&{prefix}_{name}"' for name in vectors]
    return lines, [(prefix, name) for name in vectors]


def chain_deck(folder, where):
    """Two clock-edge chains of OR8 cells on one block clock, the second with stage SLOWED on the slowed copy."""
    folder.mkdir(parents=True, exist_ok=True)
    slow = folder / f"{SLOW}.spice"
    # plants a half-width output pfet on purpose, so that the second chain must give a longer pulse
    slow.write_text(slowed(netlist(CELL).read_text()))

    lines = header("clock-edge chain", where, [netlist(CELL), slow])
    lines.append(clock(START, CHAIN_HIGH, where.vdd))
    lines += chain_lines("chain", lambda stage: CELL)
    lines += chain_lines("slowed", lambda stage: SLOW if stage == SLOWED else CELL)
    lines += ["", ".control", f"tran 1p {CHAIN_STOP:.6g} 0 {CHAIN_STEP:.6g}"]
    expected = []
    for prefix in ("chain", "slowed"):
        measures, names = chain_measures(prefix, where.vdd)
        lines += measures
        expected += names
    lines += [".endc", ".end", ""]

    deck = folder / f"chain_{where.name}.spice"
    deck.write_text("\n".join(lines))
    return deck, expected


# two-cell slice of the addressable array

CASES = {"hold": (0, 0), "select": (0, 1), "other": (1, 1)}


def slice_lines():
    first, second = SLICE_CELLS
    return [".subckt slice clk addr test out x0 x1 clk0 vpwr vgnd",
            "xinv addr vgnd vgnd vpwr vpwr addrb sky130_fd_sc_hd__inv_1",
            "xgate0 clk addrb vgnd vgnd vpwr vpwr clk0 sky130_fd_sc_hd__and2_1",
            "xgate1 clk addr vgnd vgnd vpwr vpwr clk1 sky130_fd_sc_hd__and2_1",
            f"xcell0 test {' '.join(['vgnd'] * 7)} clk0 vgnd vgnd vpwr vpwr x0 {first}",
            f"xcell1 vgnd vgnd test clk1 vgnd vgnd vpwr vpwr x1 {second}",
            "xmux x0 x1 addr vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__mux2_1",
            f"cout out 0 {LOAD:g}",
            ".ends slice"]


def slice_deck(folder, where):
    """One slice for each case of CASES (address, test pin), all on one block clock that stays high for HOLD."""
    folder.mkdir(parents=True, exist_ok=True)
    vdd = where.vdd
    lines = header("array slice", where, [netlist(cell) for cell in SLICE_CELLS])
    lines.append(clock(START, HOLD, vdd))
    lines += slice_lines()
    for case, (address, test) in CASES.items():
        lines += [f"v{case}addr {case}addr 0 {address * vdd:g}",
                  f"v{case}test {case}test 0 {test * vdd:g}",
                  f"x{case} clk {case}addr {case}test {case}out {case}x0 {case}x1 {case}clk0 vpwr vgnd slice"]

    # peaks over the whole evaluation, settled levels after the first edges
    begin, late, end = (f"{value:.6g}" for value in (START, START + SETTLE, START + HOLD))
    half = f"{vdd / 2:g}"
    figures = {
        "hold": [("x_peak", f"max v(holdx0) from={begin} to={end}"),
                 ("x_end", f"find v(holdx0) at={end}"),
                 ("out_peak", f"max v(holdout) from={begin} to={end}")],
        "select": [("x_low", f"min v(selectx0) from={late} to={end}"),
                   ("out_low", f"min v(selectout) from={late} to={end}"),
                   ("delay", f"trig v(clk) val={half} rise=1 targ v(selectout) val={half} rise=1")],
        "other": [("clock_peak", f"max v(otherclk0) from={begin} to={end}"),
                  ("x_peak", f"max v(otherx0) from={begin} to={end}"),
                  ("other_low", f"min v(otherx1) from={late} to={end}"),
                  ("out_low", f"min v(otherout) from={late} to={end}")],
    }
    lines += ["", ".control", f"tran 1p {START + HOLD + SETTLE:.6g} 0 {SLICE_STEP:.6g}"]
    expected = []
    for case, measures in figures.items():
        for name, measure in measures:
            lines += [f"meas tran {case}_{name} {measure}", f'echo "ILKA {case} {name} $&{case}_{name}"']
            expected.append((case, name))
    lines += [".endc", ".end", ""]

    deck = folder / f"slice_{where.name}.spice"
    deck.write_text("\n".join(lines))
    return deck, expected


def simulate(deck, expected):
    return spice.results(spice.run(deck), expected, deck.name)


# report

def chain_table(name, values):
    def ps(prefix, figure):
        return values[prefix, figure] / ch.PS

    lines = [f"clock-edge chain of {STAGES} {CELL} at {name}, second chain with stage {SLOWED} slowed", "",
             f"{'stage':>5} {'evaluate ps':>12} {'slowed ps':>10} {'change ps':>10} "
             f"{'precharge ps':>13} {'slowed ps':>10}"]
    for stage in range(1, STAGES + 1):
        rise, fall = f"delay{stage}", f"precharge{stage}"
        lines.append(f"{stage:>5} {ps('chain', rise):12.1f} {ps('slowed', rise):10.1f} "
                     f"{ps('slowed', rise) - ps('chain', rise):10.1f} "
                     f"{ps('chain', fall):13.1f} {ps('slowed', fall):10.1f}")

    rows = [("xor pulse, rising edges", "pulse"),
            ("sum of stage delays 2 to 16", "sum"),
            ("xor delay from launch (output rising)", "xor_launch"),
            ("xor delay from arrival (output falling)", "xor_arrival"),
            ("xor pulse, falling edges", "precharge"),
            ("sum of stage precharge delays 2 to 16", "precharge_sum")]
    lines += ["", f"{'figure':<42} {'chain ps':>9} {'slowed ps':>10}"]
    lines += [f"{text:<42} {ps('chain', figure):9.1f} {ps('slowed', figure):10.1f}" for text, figure in rows]

    def change(figure):
        return ps("slowed", figure) - ps("chain", figure)

    slowed, following = change(f"delay{SLOWED}"), change(f"delay{SLOWED + 1}")
    lines += ["",
              f"pulse lengthened by {change('pulse'):.1f} ps (falling-edge pulse {change('precharge'):+.1f} ps)",
              f"stage {SLOWED} slower by {slowed:.1f} ps, and stage {SLOWED + 1} by {following:.1f} ps "
              f"on the slower clock edge from stage {SLOWED}",
              f"stages {SLOWED} and {SLOWED + 1} together {slowed + following:.1f} ps"]
    return lines


def slice_table(name, values):
    vdd = corner(name).vdd
    rows = [("hold", "x_peak", "address 0, test low: peak X of the OR8 cell"),
            ("hold", "x_end", "address 0, test low: X of the OR8 cell at the end"),
            ("hold", "out_peak", "address 0, test low: peak mux output"),
            ("select", "x_low", "address 0, test high: lowest X after the rise"),
            ("select", "out_low", "address 0, test high: lowest mux output after the rise"),
            ("other", "clock_peak", "address 1, test high: peak gated clock of the OR8 cell"),
            ("other", "x_peak", "address 1, test high: peak X of the OR8 cell"),
            ("other", "other_low", "address 1, test high: lowest X of the AO21 cell"),
            ("other", "out_low", "address 1, test high: lowest mux output")]
    lines = [f"array slice of {' and '.join(SLICE_CELLS)} at {name}, clock high for {HOLD * 1e6:g} us", "",
             f"{'figure':<56} {'V':>7} {'VDD':>6}"]
    lines += [f"{text:<56} {values[case, figure]:7.4f} {values[case, figure] / vdd:6.3f}"
              for case, figure, text in rows]
    lines += ["", f"address 0, test high: block clock to mux output {values['select', 'delay'] / ch.PS:.1f} ps"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="ngspice runs of the shuttle's clock-edge chain and array slice")
    parser.add_argument("--report", type=Path, help="also write the printout to this file")
    args = parser.parse_args()

    jobs = [(chain_deck, name) for name in CHAIN_CORNERS] + [(slice_deck, SLICE_CORNER)]
    try:
        decks = [make(OUT, corner(name)) for make, name in jobs]
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(decks)) as pool:
            found = list(pool.map(lambda job: simulate(*job), decks))
    except spice.SimulationError as error:
        sys.exit(f"shuttle runs FAILED\n{error}")

    command = "python3 runs/shuttle/chain.py"
    if args.report:
        command += f" --report {os.path.relpath(args.report.resolve(), ROOT)}"
    lines = [f"command: {command}",
             f"simulator: {spice.version()}, one thread for each run",
             f"models: $PDK_ROOT/{spice.MODELS}",
             f"kit cells: $PDK_ROOT/{KIT}",
             "netlists:"]
    lines += [f"  {spice.netlist_line(netlist(cell), ROOT)}" for cell in sorted({CELL, *SLICE_CELLS})]
    for (make, name), values in zip(jobs, found):
        lines.append("")
        lines += chain_table(name, values) if make is chain_deck else slice_table(name, values)
    text = "\n".join(lines) + "\n"

    print(text, end="")
    if args.report:
        args.report.write_text(text)


if __name__ == "__main__":
    main()
