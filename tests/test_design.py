import math

import pytest

from meridian_mac import design
from meridian_mac.design import DEVICE_RANGES, Mos, SizeError

STEP = design.GRID_UM  # one step of the kit's grid
UNIT_DEVICES = (design.UNIT_NMOS.device, design.UNIT_PMOS.device)
EDGES = [
    pytest.param(device, field, id=f"{device}-{field}")
    for device in UNIT_DEVICES
    for field in ("w_min", "w_max", "l_min", "l_max")
]


def size_near(device, field, offset):
    limits = DEVICE_RANGES[device]
    size = {"w": limits.w_min, "l": limits.l_min}
    size[field[0]] = round(getattr(limits, field) + offset, 4)
    return size


# KIT LIMITS
@pytest.mark.parametrize("device, field", EDGES)
def test_size_just_past_limit_is_refused(device, field):
    low = field.endswith("min")
    size = size_near(device, field, -STEP if low else STEP)
    limit = getattr(DEVICE_RANGES[device], field)
    with pytest.raises(SizeError) as error:
        Mos(device, **size)
    message = str(error.value)
    assert message.startswith(device + ":")
    assert f"{field[0].upper()} = {size[field[0]]} um" in message
    assert f"{'minimum' if low else 'maximum'} of {limit} um" in message


@pytest.mark.parametrize("device, field", EDGES)
def test_size_at_limit_is_accepted(device, field):
    size = size_near(device, field, 0.0)
    mos = Mos(device, **size)
    assert (mos.w, mos.l) == (size["w"], size["l"])


def test_named_edges_of_the_unit_devices():
    with pytest.raises(SizeError, match="nfet_01v8_lvt.*W = 0.415"):
        Mos("nfet_01v8_lvt", w=0.415, l=1.0)
    Mos("nfet_01v8_lvt", w=0.42, l=1.0)
    with pytest.raises(SizeError, match="pfet_01v8_lvt.*L = 0.345"):
        Mos("pfet_01v8_lvt", w=0.42, l=0.345)
    Mos("pfet_01v8_lvt", w=0.42, l=0.35)
    with pytest.raises(SizeError, match="pfet_01v8_lvt.*W = 1010.005"):
        Mos("pfet_01v8_lvt", w=1010.005, l=0.35)
    with pytest.raises(SizeError, match="nfet_01v8_lvt.*L = 20.205"):
        Mos("nfet_01v8_lvt", w=0.42, l=20.205)


def test_sum_on_the_limit_is_accepted():
    Mos("nfet_01v8_lvt", w=0.21 + 0.21, l=0.1 + 0.05)


def test_unknown_device_is_refused():
    with pytest.raises(SizeError, match="nokit"):
        Mos("nokit", w=1.0, l=1.0)


@pytest.mark.parametrize("w", ["0.42", None, math.nan])
def test_garbled_size_is_refused(w):
    with pytest.raises(SizeError, match="nfet_01v8_lvt: W"):
        Mos("nfet_01v8_lvt", w=w, l=1.0)


@pytest.mark.parametrize("w", [0.4195, 0.421, 0.4201])
def test_size_off_grid_is_refused(w):
    with pytest.raises(SizeError, match="off the kit's 0.005 um grid"):
        Mos("nfet_01v8_lvt", w=w, l=1.0)


def test_unit_devices_are_low_vt():
    assert design.UNIT_NMOS.device == "nfet_01v8_lvt"
    assert design.UNIT_PMOS.device == "pfet_01v8_lvt"
    assert design.UNIT_PMOS.l >= 0.35
    assert design.UNIT_NMOS.model == "sky130_fd_pr__nfet_01v8_lvt"


# TAP CODES
PLAN_TABLE = {
    0b0010: -2, 0b0011: -1, 0b0000: 0, 0b0001: 1,
    0b0110: 2, 0b0111: 3, 0b0100: 4, 0b0101: 5,
    0b1010: 6, 0b1011: 7, 0b1000: 8, 0b1001: 9,
    0b1110: 10, 0b1111: 11, 0b1100: 12, 0b1101: 13,
}


def test_codes_cover_minus_two_to_thirteen_once():
    values = sorted(design.code_value(code) for code in range(16))
    assert values == list(range(-2, 14))


@pytest.mark.parametrize("code, value", sorted(PLAN_TABLE.items()))
def test_code_matches_plan_table(code, value):
    assert design.code_value(code) == value


@pytest.mark.parametrize("code", [-1, 16])
def test_code_out_of_range_is_refused(code):
    with pytest.raises(ValueError, match=str(code)):
        design.code_value(code)


# COMMON-CENTROID ROW
def test_row_has_a_dummy_at_each_end():
    slots = design.row_slots()
    assert len(slots) == 21
    assert slots[0] == design.DUMMY and slots[-1] == design.DUMMY
    assert design.DUMMY not in slots[1:-1]


def test_replica_units_keep_the_row_symmetric():
    slots = design.row_slots()
    assert slots.count(design.REPLICA) == 4
    assert slots == slots[::-1]
    assert [entry for entry in slots if entry not in (design.DUMMY, design.REPLICA)] == list(design.ROW_ORDER)


def test_unit_counts_per_bit():
    slots = design.row_slots()
    assert [design.units(bit) for bit in range(design.BITS)] == [1, 2, 4, 8]
    assert [slots.count(bit) for bit in range(design.BITS)] == [1, 2, 4, 8]


@pytest.mark.parametrize("bit", range(4))
def test_bit_centroid_is_row_centre(bit):
    slots = design.row_slots()
    centre = (len(slots) - 1) / 2
    places = [index for index, entry in enumerate(slots) if entry == bit]
    assert sum(places) / len(places) == centre


def test_tap_vector():
    taps = design.tap_values()
    assert len(taps) == design.SUB_INTERVALS
    assert taps[0] == 0 and max(taps) == taps[12] == 13 and min(taps) >= -2
    assert taps[1:12] == taps[13:][::-1]
    assert sum(abs(tap) for tap in taps) == 77


def test_raised_cosine_at_its_removable_point():
    t = 1 / (2 * design.ROLL_OFF)
    assert design.raised_cosine(t) == pytest.approx((design.raised_cosine(t - 1e-6) + design.raised_cosine(t + 1e-6)) / 2, abs=1e-6)
