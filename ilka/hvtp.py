import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import gds
from .rules import SKY130A

NWELL = (64, 20)
DIFF = (65, 20)
POLY = (66, 20)
PSDM = (94, 20)
HVTP = (78, 44)

SPACING = next(rule.value for rule in SKY130A if rule.name == "hvtp.4")


class HvtpError(Exception):
    pass


@dataclass(frozen=True)
class Failure:
    cell: str
    x: float
    y: float
    distance: float
    overlap: bool

    def __str__(self):
        where = f"{self.cell}: pfet_01v8 gate at ({self.x:.3f}, {self.y:.3f})"
        if self.overlap:
            return f"{where} is partly under HVTP"
        return f"{where} is {self.distance:.3f} um from HVTP, needs {SPACING:.3f} um (hvtp.4)"


@dataclass
class Result:
    cell: str
    standard: int = 0
    hvt: int = 0
    failures: list = field(default_factory=list)


def read_cell(path, name):
    layout, cell = gds.read_cell(path, name, HvtpError)
    cell.flatten(True)
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def distance(gate, shape):
    # integer edges round their distances to the grid, so measure on floating edges in database units
    best = None
    for first in db.DPolygon(gate).each_edge():
        for second in db.DPolygon(shape).each_edge():
            if first.intersects(second):
                return 0.0
            found = min(first.euclidian_distance(second.p1), first.euclidian_distance(second.p2),
                        second.euclidian_distance(first.p1), second.euclidian_distance(first.p2))
            best = found if best is None else min(best, found)
    return best


def check(path, name=None):
    path = Path(path)
    name = name or path.stem
    layout, cell = read_cell(path, name)
    dbu = layout.dbu
    poly, diff, nwell, psdm, hvtp = (region(layout, cell, layer) for layer in (POLY, DIFF, NWELL, PSDM, HVTP))

    # find the pfet gates
    channels = poly & diff
    if channels.is_empty():
        raise HvtpError(f"{name} in {path} has no poly over diff, so no pfet gates")
    for label, layer, shapes in (("nwell", NWELL, nwell), ("psdm", PSDM, psdm)):
        if shapes.is_empty():
            raise HvtpError(f"{name} in {path} has poly over diff but no {label} ({layer[0]}/{layer[1]})")
    gates = channels & nwell & psdm
    if gates.is_empty():
        raise HvtpError(f"{name} in {path} has no pfet gates")

    # sort the gates and measure the standard ones
    spacing = round(SPACING / dbu)
    result = Result(name)
    for gate in gates.each():
        covered = db.Region(gate) & hvtp
        centre = gate.bbox().center()
        x, y = centre.x * dbu, centre.y * dbu
        if not covered.is_empty() and (db.Region(gate) - hvtp).is_empty():
            result.hvt += 1
            continue
        result.standard += 1
        if not covered.is_empty():
            result.failures.append(Failure(name, x, y, 0.0, True))
            continue
        reach = gate.bbox().enlarged(spacing, spacing)
        nearest = min((distance(gate, shape) for shape in hvtp.each() if reach.touches(shape.bbox())), default=None)
        if nearest is not None and nearest < spacing:
            result.failures.append(Failure(name, x, y, nearest * dbu, False))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ilka.hvtp",
                                     description="check pfet_01v8 gates against HVTP (hvtp.4) in written cell GDS")
    parser.add_argument("gds", nargs="+", help="cell GDS; the cell is named after the file")
    args = parser.parse_args(argv)

    status = 0
    for path in args.gds:
        try:
            result = check(path)
        except HvtpError as error:
            print(f"error: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"{result.cell}: {result.standard} pfet_01v8 gates, {result.hvt} hvt gates, "
              f"{len(result.failures)} failures")
        for failure in result.failures:
            print(f"  {failure}")
        if result.failures and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
