import klayout.db as db
import pytest

from ilka import hvtp

HVT_GATE = 1000


def write_cell(path, standard=(0,), hvtp_boxes=None, skip=()):
    """Poly stripes 0.15 um wide over one p-diffusion, one hvt gate at HVT_GATE, coordinates in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)

    def put(layer, box):
        if layer not in skip:
            cell.shapes(layout.layer(*layer)).insert(box)

    put(hvtp.NWELL, db.Box(-1000, -1000, 4000, 1500))
    put(hvtp.PSDM, db.Box(-500, -300, 3500, 800))
    put(hvtp.DIFF, db.Box(-300, 0, 3000, 420))
    for x in (*standard, HVT_GATE):
        put(hvtp.POLY, db.Box(x, -130, x + 150, 550))
    for box in hvtp_boxes or [db.Box(HVT_GATE - 180, -180, HVT_GATE + 330, 600)]:
        put(hvtp.HVTP, box)
    layout.write(str(path))
    return path


def gap_box(gap):
    return db.Box(150 + gap, -180, HVT_GATE + 330, 600)


def test_exact_spacing_passes(tmp_path):
    path = write_cell(tmp_path / "pfet.gds", hvtp_boxes=[gap_box(180)])
    result = hvtp.check(path)
    assert (result.standard, result.hvt, result.failures) == (1, 1, [])
    assert hvtp.main([str(path)]) == 0


def test_short_spacing_fails(tmp_path):
    path = write_cell(tmp_path / "pfet.gds", hvtp_boxes=[gap_box(175)])
    [failure] = hvtp.check(path).failures
    assert failure.distance == pytest.approx(0.175)
    assert hvtp.main([str(path)]) == 1


def test_partial_cover_fails(tmp_path):
    path = write_cell(tmp_path / "pfet.gds", hvtp_boxes=[gap_box(-50)])
    result = hvtp.check(path)
    assert (result.standard, result.hvt) == (1, 1)
    assert [failure.overlap for failure in result.failures] == [True]


@pytest.mark.parametrize("corner, clean", [((258, 564), True), ((250, 520), False)])
def test_corner_spacing_is_euclidean(tmp_path, corner, clean):
    # 0.108 by 0.144 um is exactly 0.18 um, 0.1 by 0.1 um is 0.141 um
    box = db.Box(*corner, corner[0] + 400, corner[1] + 400)
    path = write_cell(tmp_path / "pfet.gds", hvtp_boxes=[box, gap_box(800)])
    assert (hvtp.check(path).failures == []) is clean


@pytest.mark.parametrize("standard", [(0, 1500), (1500, 0)])
def test_only_the_close_gate_fails(tmp_path, standard):
    path = write_cell(tmp_path / "pfet.gds", standard=standard)
    result = hvtp.check(path)
    assert result.standard == 2
    [failure] = result.failures
    assert (failure.x, failure.y) == pytest.approx((1.575, 0.21))
    assert failure.distance == pytest.approx(0.17)


def test_missing_file_fails(tmp_path):
    assert hvtp.main([str(tmp_path / "pfet.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pfet.gds"
    path.write_text("not a stream file\n")
    assert hvtp.main([str(path)]) == 2


def test_missing_cell_fails(tmp_path):
    path = write_cell(tmp_path / "pfet.gds")
    assert hvtp.main([str(path.rename(tmp_path / "other.gds"))]) == 2


@pytest.mark.parametrize("skip", [(hvtp.POLY,), (hvtp.PSDM,), (hvtp.NWELL,)])
def test_cell_without_pfet_gates_fails(tmp_path, skip):
    path = write_cell(tmp_path / "pfet.gds", skip=skip)
    with pytest.raises(hvtp.HvtpError):
        hvtp.check(path)
    assert hvtp.main([str(path)]) == 2


def test_planted_growth_is_caught(tmp_path):
    # a deliberate test fault: the HVTP of a clean cell grown by 0.1 um in a copy
    clean = write_cell(tmp_path / "pfet.gds", hvtp_boxes=[gap_box(180)])
    assert hvtp.main([str(clean)]) == 0

    layout = db.Layout()
    layout.read(str(clean))
    shapes = layout.cell("pfet").shapes(layout.find_layer(*hvtp.HVTP))
    grown = db.Region(shapes).sized(100)
    shapes.clear()
    shapes.insert(grown)
    planted = tmp_path / "planted" / "pfet.gds"
    planted.parent.mkdir()
    layout.write(str(planted))
    assert hvtp.main([str(planted)]) == 1
