#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "build" / "signoff" / "ilka" / "spec"
CELLS = ("ilka_dor8_ck_1", "ilka_dor8_dk_1", "ilka_dao21_dk_1")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", "ff_100C_1v95")
FIGURES = {
    "evaluate": ("delay_ps", "precharge_ps"),
    "margin": ("keeper_margin_ps",),
    "hold": ("rest_vdd", "level_vdd", "level_none_vdd", "level_a1_vdd", "level_a2_vdd"),
    "leakage": ("chil_na", "clil_na", "chih_na"),
    "noise": ("unity_gain_vdd",),
}
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def read(log):
    """Figures by cell: each follows the echo of its cell's name."""
    found = {}
    cell = None
    for line in log.read_text().splitlines():
        line = line.strip()
        if line in CELLS:
            cell = line
            continue
        match = FIGURE.match(line)
        if match and cell is not None:
            found.setdefault(cell, {})[match.group(1)] = float(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser(description="per-cell figures of the last signoff spec run")
    parser.add_argument("--report", type=Path)
    parser.add_argument("--run", default="", help="the run that made the logs, for the report's header")
    args = parser.parse_args()

    table = {}
    missing = []
    for bench, names in FIGURES.items():
        for corner in CORNERS:
            log = SPEC / bench / corner / "run.log"
            if not log.is_file():
                missing.append(str(log.relative_to(ROOT)))
                continue
            for cell, values in read(log).items():
                for name in names:
                    if name in values:
                        table[cell, corner, name] = values[name]
    if missing:
        sys.exit("no run log: " + ", ".join(missing))

    command = "python3 runs/spec/collect.py" + (f" --report {args.report}" if args.report else "")
    if args.run:
        command += f" --run '{args.run}'"
    source = f"from: {SPEC.relative_to(ROOT)}/BENCH/CORNER/run.log of signoff run signoff/ilka.toml"
    lines = ["command: " + command, source + (f", {args.run}" if args.run else ""), ""]
    names = [name for group in FIGURES.values() for name in group]
    for cell in CELLS:
        lines.append(f"{cell}")
        lines.append(f"  {'figure':<18}" + "".join(f"{corner:>15}" for corner in CORNERS))
        for name in names:
            values = [table.get((cell, corner, name)) for corner in CORNERS]
            if all(value is None for value in values):
                continue
            lines.append(f"  {name:<18}" + "".join(f"{value:15.4g}" if value is not None else f"{'-':>15}"
                                                   for value in values))
        lines.append("")
    text = "\n".join(lines)
    print(text, end="")
    if args.report:
        args.report.write_text(text)


if __name__ == "__main__":
    main()
