import shlex

import pytest

from meridian_mac import design, tapreg, tile
from meridian_mac.layout import tile as floorplan
from test_netlist import read_spice, run_generator, subckt
from gds import labels, written

METALS = ("met3", "met4")


@pytest.fixture(scope="module")
def drawn():
    return floorplan.tile_layout()


@pytest.fixture(scope="module")
def tile_gds(tmp_path_factory, drawn):
    return written(tmp_path_factory, drawn)


def all_labels(tile_gds):
    layout, cell = tile_gds
    found = {}
    for metal in METALS:
        found |= {name: (metal, point) for name, point in labels(layout, cell, metal).items()}
    return found


# LAYOUT
def test_ports_and_mac_inputs_are_labelled_in_the_top_cell(tile_gds):
    assert set(all_labels(tile_gds)) == set(tile.PORTS) | set(tile.LABELLED)


def test_blocks_keep_no_labels_of_their_own(tile_gds):
    layout, cell = tile_gds
    assert "RDATA0" not in all_labels(tile_gds) and "VDD" not in all_labels(tile_gds)
    assert len(list(cell.each_child_cell())) == 0


def test_labels_of_b_and_trim_sit_on_the_mac_inputs(drawn, tile_gds):
    found = all_labels(tile_gds)
    mac = drawn.blocks["mac"]
    for net in tile.LABELLED:
        _, x1, y1, x2, y2 = mac.pin(net)
        metal, point = found[net]
        x, y = point.x * 0.001, point.y * 0.001
        assert metal == "met4" and x1 <= x <= x2 and y1 <= y <= y2, net


def test_mac_on_the_left_with_its_b_inputs_facing_the_seam(drawn):
    mac, taps, memory = (drawn.blocks[name] for name in ("mac", "tapreg", "regfile"))
    assert mac.bbox[2] < taps.bbox[0] < taps.bbox[2] < memory.bbox[0]
    for bit in range(design.BITS):
        assert mac.centre(f"B{bit}")[0] > (mac.bbox[0] + mac.bbox[2]) / 2
    for net in tile.TRIM_NETS + ("RST",):
        assert mac.centre(net)[0] < (mac.bbox[0] + mac.bbox[2]) / 2


def test_heights_are_matched(drawn, tile_gds):
    layout, cell = tile_gds
    mac, memory = drawn.blocks["mac"], drawn.blocks["regfile"]
    height = cell.dbbox().height()
    assert abs(height - (mac.bbox[3] - mac.bbox[1])) < 1e-6
    assert memory.bbox[3] == pytest.approx(height) and memory.bbox[1] > 0
    assert drawn.blocks["tapreg"].bbox[1] == pytest.approx(memory.bbox[1])


def test_ports_lie_on_the_outline(drawn, tile_gds):
    layout, cell = tile_gds
    box = cell.dbbox()
    for net, (metal, point) in all_labels(tile_gds).items():
        if net in tile.LABELLED:
            continue
        x, y = point.x * 0.001, point.y * 0.001
        edge = min(abs(x - box.left), abs(x - box.right), abs(y - box.bottom), abs(y - box.top))
        assert edge <= 0.5, f"{net} is {edge:.2f} um inside the outline"


def test_swapped_taps_still_route(monkeypatch):
    monkeypatch.setattr(tile, "B_SOURCES", tile.B_SOURCES | {"B1": "B2", "B2": "B1"})
    assert floorplan.tile_layout().cell.bbox().width() > 0


def test_table_refuses_an_output_that_drives_two_inputs(monkeypatch):
    monkeypatch.setattr(tile, "B_SOURCES", tile.B_SOURCES | {"B1": "B2"})
    with pytest.raises(ValueError, match="exactly one"):
        tile.check()


# SCHEMATIC
@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("netlist")
    result = run_generator(workdir, "spice", "tile")
    assert result.returncode == 0, f"{shlex.join(result.args)} failed:\n{result.stderr}"
    return read_spice(workdir / "spice" / "tile.spice")


def instance(netlist, cell):
    found = [item for item in subckt(netlist, "tile").instances if item.cell == cell]
    assert len(found) == 1
    return dict(zip(subckt(netlist, cell).ports, found[0].nets))


def test_schematic_ports_in_order(netlist):
    assert subckt(netlist, "tile").ports == list(tile.PORTS)


def test_supplies_split_and_one_ground(netlist):
    mac, taps, memory = (instance(netlist, cell) for cell in ("mac", "tapreg", "regfile"))
    assert mac["VDD"] == "VDDA" and taps["VDD"] == memory["VDD"] == "VDDD"
    assert mac["VSS"] == taps["VSS"] == memory["VSS"] == "VSS"


def test_taps_and_trim_reach_the_mac(netlist):
    mac, taps, memory = (instance(netlist, cell) for cell in ("mac", "tapreg", "regfile"))
    for bit in range(design.BITS):
        assert mac[f"B{bit}"] == taps[f"B{bit}"] == f"B{bit}"
    for bit in range(tapreg.TRIM_BITS):
        assert mac[f"TRIM{bit}"] == taps[f"TRIM{bit}"]
    for bit in range(design.RF_BITS):
        assert taps[f"RDATA{bit}"] == memory[f"RDATA{bit}"]
    assert taps["RCLK"] == memory["RCLK"] == "RCLK"
