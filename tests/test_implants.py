import pytest

from meridian_mac.layout import __main__ as build
from meridian_mac.layout import implants
from meridian_mac.layout.primitives import IMPLANT_ENCLOSURE, Drawing

E = IMPLANT_ENCLOSURE


def drawn(tmp_path, shapes, name="case"):
    """A GDS of one cell with the (layer, x1, y1, x2, y2) rectangles given."""
    drawing = Drawing(name)
    for shape in shapes:
        drawing.rect(*shape)
    path = tmp_path / f"{name}.gds"
    drawing.write(path)
    return path


def places(found):
    """Places to the 1 nm that they are rounded to."""
    return [pytest.approx(place, abs=0.001) for place in found]


def strip(tap, implant, enclosure, x1=0.0, x2=2.0):
    """A tap strip 0.41 um tall with its implant around it."""
    return [(tap, x1, 0.0, x2, 0.41), (implant, x1 - enclosure, -E, x2 + enclosure, 0.41 + E)]


@pytest.mark.parametrize("implant, rule", [("nsdm", "nsd.5a"), ("psdm", "psd.5a")])
def test_enclosure_of_the_rule_passes_and_just_under_it_fails(tmp_path, implant, rule):
    assert implants.unenclosed(drawn(tmp_path, strip("tap", implant, E))) == {}
    short = implants.unenclosed(drawn(tmp_path, strip("tap", implant, E - 0.005)))
    assert set(short) == {rule}
    # one sliver of 5 nm at each end of the strip, centred 0.1225 um outside its ends
    assert places(short[rule]) == [(-0.1225, 0.205), (2.1225, 0.205)]


def test_a_strip_that_ends_flush_with_its_implant_fails_at_that_end_only(tmp_path):
    shapes = [("tap", 0.0, 0.0, 2.0, 0.41), ("psdm", 0.0, -E, 2.0 + E, 0.41 + E)]
    found = implants.unenclosed(drawn(tmp_path, shapes))
    assert set(found) == {"psd.5a"} and places(found["psd.5a"]) == [(-E / 2, 0.205)]


def test_diffusion_of_either_implant_is_checked_in_both_orders(tmp_path):
    # n+ enclosed, p+ short; then the other way round
    n_short = strip("diff", "nsdm", E - 0.01) + strip("diff", "psdm", E, 4.0, 6.0)
    p_short = strip("diff", "nsdm", E) + strip("diff", "psdm", E - 0.01, 4.0, 6.0)
    assert set(implants.unenclosed(drawn(tmp_path, n_short, "n"))) == {"nsd.5a"}
    assert set(implants.unenclosed(drawn(tmp_path, p_short, "p"))) == {"psd.5a"}


def test_a_butting_edge_passes(tmp_path):
    # an n+ tap butting a p+ diffusion, the implants meeting on the junction
    shapes = [("tap", 0.0, 0.0, 1.0, 0.41), ("diff", 1.0, 0.0, 3.0, 0.41),
              ("nsdm", -E, -E, 1.0, 0.41 + E), ("psdm", 1.0, -E, 3.0 + E, 0.41 + E)]
    assert implants.unenclosed(drawn(tmp_path, shapes)) == {}


def test_the_other_implant_without_diffusion_under_it_is_no_butting_edge(tmp_path):
    shapes = [("tap", 0.0, 0.0, 1.0, 0.41), ("nsdm", -E, -E, 1.0, 0.41 + E), ("psdm", 1.0, -E, 3.0, 0.41 + E)]
    assert set(implants.unenclosed(drawn(tmp_path, shapes))) == {"nsd.5a"}


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError, match="can't be read"):
        implants.unenclosed(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    with pytest.raises(ValueError, match="can't be read"):
        implants.unenclosed(garbled)


def test_a_file_without_one_top_cell_fails(tmp_path):
    drawing = Drawing("a")
    drawing.layout.create_cell("b")
    drawing.write(tmp_path / "two.gds")
    with pytest.raises(ValueError, match="2 top cells"):
        implants.unenclosed(tmp_path / "two.gds")


def test_the_build_writes_the_cell_and_fails_on_a_short_enclosure(tmp_path, monkeypatch):
    def short():
        drawing = Drawing("short")
        for shape in strip("tap", "nsdm", E - 0.005):
            drawing.rect(*shape)
        return drawing

    monkeypatch.setitem(build.CELLS, "short", short)
    with pytest.raises(SystemExit, match=r"short/nsd\.5a: 2 places"):
        build.main([str(tmp_path), "short"])
    assert (tmp_path / "short.gds").exists()
