from pathlib import Path

import klayout.db as db
import pytest

from ilka import abutment

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CELLS = ("ilka_dor8_ck_1", "ilka_dor8_dk_1")
EXTRACTED = [ROOT / "build" / "extracted" / f"{cell}.gds" for cell in CELLS]


def test_missing_gds_cannot_pass(tmp_path):
    assert abutment.main([str(tmp_path / "ilka_dor8_ck_1.gds"), "--to", str(tmp_path)]) == 2


def test_garbled_report_cannot_pass():
    with pytest.raises(abutment.AbutmentError):
        abutment.violations(CASES / "garbled.lyrdb")


def test_counts_per_rule():
    assert abutment.violations(CASES / "two_rules.lyrdb") == {"m1.1": 3, "li.3": 2}


@pytest.mark.skipif(not all(path.is_file() for path in EXTRACTED),
                    reason="build/extracted has no cell GDS; make abutment runs this check after signoff extract")
def test_real_array_is_clean(tmp_path):
    assert abutment.main([*map(str, EXTRACTED), "--to", str(tmp_path)]) == 0


def test_cell_missing_from_gds_cannot_pass(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "ilka_dor8_ck_1.gds"
    layout.write(str(path))
    assert abutment.main([str(path), "--to", str(tmp_path)]) == 2


@pytest.mark.skipif(not all(path.is_file() for path in EXTRACTED),
                    reason="build/extracted has no cell GDS; make abutment runs this check after signoff extract")
def test_planted_overlap_is_caught(tmp_path):
    # a deliberate test fault: one cell laid a quarter site into its neighbour, in a copy of the array
    array = abutment.build_array(dict(zip(CELLS, EXTRACTED)))
    first = next(placement for placement in array.placements if placement.cell == CELLS[0])
    array.place(CELLS[0], "R0", first.box.right - 115, first.box.bottom)
    report = abutment.run_deck(abutment.write_array(array, tmp_path), tmp_path / "planted.lyrdb")
    counts = abutment.violations(report)
    assert sum(counts.values()) > 0
    assert counts.get("difftap.3", 0) + counts.get("poly.2", 0) + counts.get("li.3", 0) > 0
