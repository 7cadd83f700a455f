from pathlib import Path

import pytest

from ilka import liberty, verilog
from ilka.library import CELLS

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "ilka__tt_025C_1v80.lib"


def test_specify_values_are_the_table_entries():
    library = liberty.read(TYPICAL)
    cell = CELLS["ilka_dao21_dk_1"]
    values = verilog.figures(library, cell)
    output = library.one("cell", cell.name).one("pin", "X")
    rising = [timing for timing in output.find("timing") if timing.attributes["timing_type"] == "rising_edge"][0]
    i, j = verilog.DELAY_POINT
    assert values["evaluate"] == liberty.numbers(rising.one("cell_rise"), "cell_rise")[i][j]
    assert values["evaluate"] != values["precharge"]
    assert set(values["late"]) == {"A1", "A2", "B1"}


def test_committed_verilog_carries_those_values():
    text = (ROOT / "verilog" / "ilka.v").read_text()
    values = verilog.figures(liberty.read(TYPICAL), CELLS["ilka_dor8_dk_1"])
    assert f"(CLK => X) = ({values['evaluate']:.4f}, {values['precharge']:.4f});" in text


def test_garbled_liberty_fails(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(TYPICAL.read_text()[:5000])
    with pytest.raises(liberty.LibertyError, match="not closed"):
        liberty.read(broken)
    broken.write_text('library ("x") {\n  area : ;\n}\n')
    with pytest.raises(liberty.LibertyError):
        liberty.read(broken)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="cannot read"):
        liberty.read(tmp_path / "missing.lib")


def test_missing_arc_fails(tmp_path):
    text = TYPICAL.read_text().replace('timing_type : "falling_edge";', 'timing_type : "falling_edge_gone";')
    changed = tmp_path / "changed.lib"
    changed.write_text(text)
    with pytest.raises(liberty.LibertyError, match="falling_edge"):
        verilog.figures(liberty.read(changed), CELLS["ilka_dor8_ck_1"])


def test_a_repeated_arc_fails(tmp_path):
    text = TYPICAL.read_text().replace('timing_type : "falling_edge";', 'timing_type : "rising_edge";', 1)
    changed = tmp_path / "changed.lib"
    changed.write_text(text)
    first = liberty.read(changed).find("cell")[0]
    with pytest.raises(liberty.LibertyError, match="2 rising_edge timing groups to CLK"):
        liberty.arc(first.one("pin", "X"), "CLK", "rising_edge", first.name)


def test_values_that_are_no_numbers_fail(tmp_path):
    changed = tmp_path / "changed.lib"
    changed.write_text(TYPICAL.read_text().replace('values("', 'values("zero, ', 1))
    first = liberty.read(changed).find("cell")[0]
    power = first.one("pin", "A0").one("internal_power")
    with pytest.raises(liberty.LibertyError, match="no number"):
        liberty.numbers(power.one("fall_power"), "fall_power")
