import pytest

from meridian_mac.layout import route
from meridian_mac.layout.route import Band, RouteError, Terminal

BANDS = [Band(0.0, 4.6), Band(4.6, 9.2)]


def pins(*points):
    return [Terminal(net, band, x, y) for net, band, x, y in points]


def test_two_pins_share_one_track():
    result = route.route(pins(("a", 0, 1.0, 2.0), ("a", 0, 3.0, 2.5)), BANDS)
    y, x1, x2 = result.tracks[("a", 0)]
    assert (x1, x2) == (1.0, 3.0)
    assert y in BANDS[0].tracks()
    assert not result.columns
    assert {stub[1] for stub in result.stubs} == {1.0, 3.0}


def test_nets_that_overlap_take_different_tracks():
    result = route.route(pins(("a", 0, 1.0, 2.0), ("a", 0, 5.0, 2.0), ("b", 0, 2.0, 2.0), ("b", 0, 4.0, 2.0)), BANDS)
    assert result.tracks[("a", 0)][0] != result.tracks[("b", 0)][0]


def test_nets_apart_reuse_a_track():
    result = route.route(pins(("a", 0, 1.0, 2.0), ("a", 0, 2.0, 2.0), ("b", 0, 4.0, 2.0), ("b", 0, 5.0, 2.0)), BANDS)
    assert result.tracks[("a", 0)][0] == result.tracks[("b", 0)][0]


def test_segments_just_too_close_for_one_track():
    # ends 0.2 beyond each via and 0.3 of met3 space: 0.7 apart is the least that shares a track
    gap = 2 * route.TRACK_END + route.TRACK_SPACE
    shared = route.route(pins(("a", 0, 1.0, 2.0), ("a", 0, 2.0, 2.0), ("b", 0, 2.0 + gap, 2.0), ("b", 0, 5.0, 2.0)), BANDS)
    assert shared.tracks[("a", 0)][0] == shared.tracks[("b", 0)][0]
    apart = route.route(pins(("a", 0, 1.0, 2.0), ("a", 0, 2.0, 2.0), ("b", 0, 1.99 + gap, 2.0), ("b", 0, 5.0, 2.0)), BANDS)
    assert apart.tracks[("a", 0)][0] != apart.tracks[("b", 0)][0]


def test_net_over_two_bands_gets_a_column_with_a_via_in_each():
    result = route.route(pins(("a", 0, 1.0, 2.0), ("a", 1, 3.0, 6.0)), BANDS, left=0.0, right=10.0)
    x, low, high = result.columns["a"]
    assert (low, high) == (0.0, 9.2)
    assert sorted(y for net, _, y in result.vias3) == sorted(result.tracks[("a", band)][0] for band in (0, 1))
    assert result.tracks[("a", 0)][1] <= x <= result.tracks[("a", 0)][2]


def test_columns_that_overlap_in_height_never_share_a_slot():
    terminals = pins(("a", 0, 1.0, 2.0), ("a", 1, 1.0, 6.0), ("b", 0, 1.5, 2.0), ("b", 1, 1.5, 6.0))
    result = route.route(terminals, BANDS, left=0.0, right=10.0)
    assert result.columns["a"][0] != result.columns["b"][0]


def test_anchor_places_the_column():
    result = route.route(pins(("a", 0, 1.0, 2.0), ("a", 1, 8.0, 6.0)), BANDS, left=0.0, right=10.0, anchors={"a": 8.0})
    assert abs(result.columns["a"][0] - 8.0) <= route.COLUMN_PITCH / 2


def test_edge_net_column_reaches_the_edge():
    result = route.route(pins(("a", 1, 1.0, 6.0)), BANDS, edges={"a": -0.24}, left=0.0, right=10.0)
    assert result.columns["a"][1] == -0.24


def test_tie_to_a_rail_is_a_stub_with_two_vias_and_no_track():
    terminals = [Terminal("VDD", 0, 1.0, 2.0, kind="rail", rail_y=4.6)] + pins(("a", 0, 2.0, 2.0), ("a", 0, 3.0, 2.0))
    result = route.route(terminals, BANDS)
    assert ("VDD", 0) not in result.tracks
    stub = next(stub for stub in result.stubs if stub[0] == "VDD")
    assert stub[2:4] == (2.0, 4.6)
    assert [cut for cut, _ in stub[4]] == ["via", "via"]


def test_stubs_closer_than_their_pitch_fail():
    with pytest.raises(RouteError, match="closer"):
        route.route(pins(("a", 0, 1.0, 2.0), ("a", 0, 3.0, 2.0), ("b", 0, 1.45, 2.0), ("b", 0, 4.0, 2.0)), BANDS)


def test_more_nets_than_tracks_fail():
    count = len(BANDS[0].tracks()) + 1
    terminals = []
    for index in range(count):
        terminals += pins((f"n{index}", 0, 0.5 * index, 2.0), (f"n{index}", 0, 30.0 + 0.5 * index, 2.0))
    with pytest.raises(RouteError, match="tracks"):
        route.route(terminals, BANDS)


def test_net_with_one_terminal_fails():
    with pytest.raises(RouteError, match="single terminal"):
        route.route(pins(("a", 0, 1.0, 2.0)), BANDS)


def test_edge_net_without_terminal_fails():
    with pytest.raises(RouteError, match="no terminal"):
        route.route(pins(("a", 0, 1.0, 2.0), ("a", 0, 2.0, 2.0)), BANDS, edges={"b": -0.24})


def test_no_column_left_fails():
    terminals = pins(("a", 0, 1.0, 2.0), ("a", 1, 1.0, 6.0), ("b", 0, 1.5, 2.0), ("b", 1, 1.5, 6.0))
    with pytest.raises(RouteError, match="column"):
        route.route(terminals, BANDS, left=0.0, right=0.1)


def test_short_track_is_stretched_to_the_metal_area():
    terminals = pins(("a", 0, 1.0, 1.5)) + [Terminal("a", 0, 1.0, 2.3, kind="line")]
    result = route.route(terminals, BANDS)
    _, x1, x2 = result.tracks[("a", 0)]
    assert (x2 - x1 + 2 * route.TRACK_END) * route.TRACK >= 0.24
