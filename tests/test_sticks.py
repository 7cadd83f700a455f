from pathlib import Path

import pytest

from ilka import magic, rules, sticks

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def draw(name):
    return magic.draw(sticks.parse(CASES / f"{name}.stick"))


def sections(text):
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("<< "):
            current = found.setdefault(line, [])
        elif current is not None:
            current.append(line)
    return found


# refused input
@pytest.mark.parametrize("name, line, error, message", [
    ("garbled", 5, sticks.StickError, "cannot read 'wire X from nb to nt'"),
    ("bad_net", 5, sticks.StickError, "'9bad' is no net name"),
    ("gate_one_side", 4, sticks.StickError, "the gate A at x 630 has no diffusion on both sides"),
    ("contact_no_gate", 4, magic.LayoutError, "the contact Y at x 1260 has no gate beside it"),
    ("unknown_level", 5, sticks.StickError, "unknown level 'top' in 'L.top:840'"),
    ("absent", 0, sticks.StickError, "cannot read the stick file"),
])
def test_refused(name, line, error, message):
    path = CASES / f"{name}.stick"
    with pytest.raises(error) as caught:
        draw(name)
    assert str(caught.value).startswith(f"{path}:{line}: {message}")


def test_error_in_included_file():
    with pytest.raises(sticks.StickError) as caught:
        draw("include_bad")
    assert str(caught.value).startswith(f"{CASES / 'include_bad.inc'}:2: cannot read 'wire A0 from ch to nt'")


def test_unknown_net(tmp_path):
    path = CASES / "unknown_net.stick"
    with pytest.raises(magic.LayoutError) as caught:
        magic.write(path, tmp_path)
    assert str(caught.value).startswith(f"{path}:5: fot is no net of ilka_dor8_ck_1")
    assert not list(tmp_path.iterdir())


# rule limits
def test_gate_length():
    with pytest.raises(magic.LayoutError, match=r"gate_length_short\.stick:4: .*poly\.1a"):
        draw("gate_length_short")
    assert draw("one_nfet").devices == [("nfet_01v8", 0.42, 0.15, "A", "L", 630)]


def test_hvt_spacing():
    with pytest.raises(magic.LayoutError, match=r"hvtp_short\.stick:4: .* 0\.355 um from a pfet_01v8_hvt gate, under hvtp\.4"):
        draw("hvtp_short")
    assert [(device[0], device[5]) for device in draw("hvtp_limit").devices] == [("pfet_01v8_hvt", 630), ("pfet_01v8", 1140)]


def test_hvtp_to_side():
    assert magic.mask_hints(draw("hvtp_side_limit"))[-1] == "string MASKHINTS_HVTP 0 250 145 838"
    with pytest.raises(magic.LayoutError, match=r"hvtp_side_short\.stick:5: .* 0\.175 um from the hvtp carried out to the cell side"):
        draw("hvtp_side_short")
    with pytest.raises(magic.LayoutError, match=r"hvtp_side_under\.stick:5: .* lies under the hvtp carried out to the cell side"):
        draw("hvtp_side_under")


# listed miss: magic's li.1 flags the 0.06 um step that the second wire's end leaves beside
# the first, and the checker does not refuse it yet
@pytest.mark.xfail(strict=True, reason="the stick checker misses magic's li.1 at a 0.06 um step between two wires of one net")
def test_li_step():
    with pytest.raises(magic.LayoutError, match=r"li_step\.stick"):
        draw("li_step")


def test_li_notch():
    with pytest.raises(magic.LayoutError, match=r"li_notch_short\.stick:\d+: li of P has a notch of 0\.165 um .*li\.3"):
        draw("li_notch_short")
    draw("li_notch_limit")


def test_li_spacing():
    with pytest.raises(magic.LayoutError, match=r"li_space_short\.stick:\d+: li of P and Q are 0\.16 um apart .*li\.3"):
        draw("li_space_short")
    draw("li_space_limit")


# layout of one nfet, in 5 nm units
def test_one_nfet_rectangles():
    found = sections(magic.mag_text(draw("one_nfet")))
    assert found["<< scnmos >>"] == ["rect 111 47 141 131"]
    assert found["<< ndiffc >>"] == ["rect 67 59 101 93", "rect 151 59 185 93"]
    assert "string FIXED_BBOX 0 0 276 1088" in found["<< properties >>"]


def test_missing_kit(tmp_path, capsys):
    with pytest.raises(rules.KitError):
        rules.table("nokit")
    stick = str(ROOT / "cells" / "ilka_dor8_ck_1.stick")
    assert magic.main([stick, "--to", str(tmp_path), "--kit", "nokit"]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_port_order(tmp_path):
    text = magic.write(ROOT / "cells" / "ilka_dor8_ck_1.stick", tmp_path).read_text()
    lines = text.splitlines()
    ports = {}
    for label, port in zip(lines, lines[1:]):
        if port.startswith("port "):
            ports.setdefault(int(port.split()[1]), label.split()[-1])
    assert [ports[number] for number in sorted(ports)] == [
        "A0", "A1", "A2", "A3", "A4", "A5", "A6", "A7", "CLK", "VGND", "VNB", "VPB", "VPWR", "X"]
