from collections import Counter

import pytest

from meridian_mac import design
from test_netlist import MIM_CELL, flatten, netlists, read_spice, subckt  # noqa: F401  (netlists is a fixture)

MAC_PORTS = ["INP", "INN", "VCM", "B0", "B1", "B2", "B3", "TRIM0", "TRIM1", "TRIM2", "RST", "OUTP", "OUTN", "VDD", "VSS"]
LVT = {design.Mos(design.NMOS, 0.42, 1.0).model, design.Mos(design.PMOS, 0.42, 1.0).model}


@pytest.fixture(scope="module")
def mac_devices(netlists):
    return flatten(read_spice(netlists["mac"]), "mac")


def mos(devices):
    return [device for device in devices if device[1] != MIM_CELL]


def size(device):
    return device[1], device[3]["w"], device[3]["l"]


# PORTS AND DEVICES
def test_mac_ports(netlists):
    assert subckt(read_spice(netlists["mac"]), "mac").ports == MAC_PORTS


def test_mac_uses_low_vt_devices_only(mac_devices):
    for name, cell, _, params in mos(mac_devices):
        assert cell in LVT, name
        if "pfet" in cell:
            assert params["l"] >= 0.35, name


def test_mac_device_count(mac_devices):
    counts = Counter(cell for _, cell, _, _ in mac_devices)
    row = 4 * len(design.row_slots())
    boxes = 10 * sum(design.slices(bit) for bit in range(design.BITS))
    trims = 4 * 2 * (design.GM2_CELLS + design.gm3_cells(2 ** design.TRIM_BITS - 1)) + 2 * design.TRIM_BITS
    reset = 2 + 6
    assert sum(counts[cell] for cell in LVT) == row + boxes + trims + reset == 84 + 150 + 198 + 8
    assert counts[MIM_CELL] == 3


# SWITCH BOXES
def gates_between(devices, one, two, gate):
    return [device for device in mos(devices)
            if {device[2]["d"], device[2]["s"]} == {one, two} and device[2]["g"] == gate]


@pytest.mark.parametrize("bit", range(design.BITS))
def test_switch_box_connects_its_inputs(mac_devices, bit):
    into_a, into_b = ("INN", "INP") if bit == 1 else ("INP", "INN")
    for node, source in ((f"SA{bit}", into_a), (f"SB{bit}", into_b)):
        on = gates_between(mac_devices, source, node, f"B{bit}")
        assert [size(device) for device in on] == [(design.TGATE_NMOS.model, design.TGATE_NMOS.w, design.TGATE_NMOS.l)] * design.slices(bit)
        parked = [device for device in mos(mac_devices)
                  if {device[2]["d"], device[2]["s"]} == {"VCM", node} and "nfet" in device[1]]
        assert len(parked) == design.slices(bit)
        assert all(device[2]["g"] != f"B{bit}" for device in parked)


def test_switch_nodes_reach_their_bit_only(mac_devices):
    for bit in range(design.BITS):
        for side in "AB":
            gates = [device for device in mos(mac_devices)
                     if device[2]["g"] == f"S{side}{bit}" and device[1] == design.UNIT_NMOS.model]
            assert len(gates) == design.units(bit)


# GM2 AND GM3
def trim_inverters(devices, gate, drain):
    return [device for device in mos(devices)
            if size(device) == (design.TRIM_NMOS.model, design.TRIM_NMOS.w, design.TRIM_NMOS.l)
            and device[2]["g"] == gate and device[2]["d"] == drain]


@pytest.mark.parametrize("out, other", [("OUTP", "OUTN"), ("OUTN", "OUTP")])
def test_gm2_is_cross_coupled_and_gm3_self_loaded(mac_devices, out, other):
    assert len(trim_inverters(mac_devices, other, out)) == design.GM2_CELLS
    assert len(trim_inverters(mac_devices, out, out)) == design.gm3_cells(2 ** design.TRIM_BITS - 1)


def test_trim_fingers_follow_their_bits(mac_devices):
    for bit, count in enumerate(design.TRIM_FINGER_CELLS):
        switches = [device for device in mos(mac_devices) if device[2]["g"] == f"TRIM{bit}"
                    and device[2]["s"] == "VSS" and device[2]["d"].endswith(".SN")]
        assert len(switches) == 2 * count
        assert {size(device) for device in switches} == {
            (design.TRIM_SWITCH_NMOS.model, design.TRIM_SWITCH_NMOS.w, design.TRIM_SWITCH_NMOS.l)}


def test_gm3_equals_gm2_at_the_top_code_only():
    assert [design.gm3_cells(code) for code in range(8)] == [5, 6, 7, 8, 9, 10, 11, 12]
    assert design.gm3_cells(7) == design.GM2_CELLS
    with pytest.raises(ValueError, match="trim code 8"):
        design.gm3_cells(8)


# RESET AND CAPACITORS
def test_reset_shorts_and_ties_the_outputs(mac_devices):
    for one, two, nmos in (("OUTP", "OUTN", design.RESET_SHORT_NMOS),
                           ("OUTP", "VCM", design.RESET_TIE_NMOS), ("OUTN", "VCM", design.RESET_TIE_NMOS)):
        found = gates_between(mac_devices, one, two, "RST")
        assert [size(device) for device in found] == [(nmos.model, nmos.w, nmos.l)]


def test_capacitors_top_plate_on_the_net(mac_devices):
    plates = sorted((pins["c0"], pins["c1"], params["w"], params["l"])
                    for _, cell, pins, params in mac_devices if cell == MIM_CELL)
    cint, cvcm = design.INTEGRATION_CAP, design.VCM_CAP
    assert plates == [("OUTN", "VSS", cint.w, cint.l), ("OUTP", "VSS", cint.w, cint.l), ("VCM", "VSS", cvcm.w, cvcm.l)]


@pytest.mark.parametrize("w, l", [(40.0, 50.0), (40.005, 40.0)])
def test_plate_with_no_short_side_is_refused(w, l):
    with pytest.raises(design.SizeError, match="no side under 40"):
        design.Plate(w=w, l=l)


def test_plate_just_under_the_limit_is_accepted():
    design.Plate(w=39.995, l=60.0)
    design.Plate(w=60.0, l=39.995)
