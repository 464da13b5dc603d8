import math
from dataclasses import dataclass

SUPPLY_V = 1.4
GRID_UM = 0.005

NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"


class SizeError(ValueError):
    pass


# KIT RANGES
@dataclass(frozen=True)
class DeviceRange:
    w_min: float
    w_max: float
    l_min: float
    l_max: float


# Sizes that the model bins of sky130A libs.tech/combined cover, per finger, in um.
DEVICE_RANGES = {
    "nfet_01v8_lvt": DeviceRange(w_min=0.42, w_max=1010.0, l_min=0.15, l_max=20.2),
    "pfet_01v8_lvt": DeviceRange(w_min=0.42, w_max=1010.0, l_min=0.35, l_max=20.2),
    "nfet_01v8": DeviceRange(w_min=0.42, w_max=1010.0, l_min=0.15, l_max=20.2),
    "pfet_01v8": DeviceRange(w_min=0.42, w_max=1010.0, l_min=0.15, l_max=20.2),
}

# MIM capacitor: capm.6 keeps both sides of a plate from exceeding 40 um at once.
MIM = "cap_mim_m3_1"
MIM_SHORT_SIDE_MAX = 40.0


def check_size(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise SizeError(f"{what} = {value!r} is not a size in um")
    if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise SizeError(f"{what} = {value} um is off the kit's {GRID_UM} um grid")


@dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float

    def __post_init__(self):
        if self.device not in DEVICE_RANGES:
            raise SizeError(f"{self.device}: not a device of the kit that this library draws")
        limits = DEVICE_RANGES[self.device]
        for name, value in (("W", self.w), ("L", self.l)):
            check_size(f"{self.device}: {name}", value)
        # compare in grid steps so that 0.42 typed as a sum still counts as 0.42
        w, l = round(self.w / GRID_UM), round(self.l / GRID_UM)
        if w < round(limits.w_min / GRID_UM):
            raise SizeError(f"{self.device}: W = {self.w} um is below the kit's minimum of {limits.w_min} um")
        if w > round(limits.w_max / GRID_UM):
            raise SizeError(f"{self.device}: W = {self.w} um is above the kit's maximum of {limits.w_max} um")
        if l < round(limits.l_min / GRID_UM):
            raise SizeError(f"{self.device}: L = {self.l} um is below the kit's minimum of {limits.l_min} um")
        if l > round(limits.l_max / GRID_UM):
            raise SizeError(f"{self.device}: L = {self.l} um is above the kit's maximum of {limits.l_max} um")

    @property
    def model(self):
        return f"sky130_fd_pr__{self.device}"


# UNIT TRANSCONDUCTOR
UNIT_NMOS = Mos(NMOS, w=0.42, l=1.0)
UNIT_PMOS = Mos(PMOS, w=0.42, l=0.45)

# TAP WEIGHTS
BITS = 4
BIT_SIGN = (1, -1, 1, 1)  # bit 1 is wired with crossed inputs


def units(bit):
    return 2 ** bit


def code_value(code):
    if not 0 <= code < 2 ** BITS:
        raise ValueError(f"tap code {code} is not a {BITS}-bit code")
    return sum(BIT_SIGN[bit] * units(bit) for bit in range(BITS) if code >> bit & 1)


# TAP VECTOR
# A raised cosine over the 150 ns window, sampled at the start of each 6.25 ns sub-interval with the peak
# on sub-interval 12, scaled to 13 and rounded. Sub-interval 0 falls on the zero crossing three symbols
# out, where the capacitors are reset. The roll-off is ours; the reference study may change it.
SUB_INTERVALS = 24
SUB_INTERVALS_PER_SYMBOL = 4
ROLL_OFF = 0.25


def raised_cosine(t):
    """Raised-cosine pulse at t symbols from its peak."""
    sinc = lambda x: 1.0 if x == 0 else math.sin(math.pi * x) / (math.pi * x)
    if abs(1 - (2 * ROLL_OFF * t) ** 2) < 1e-12:  # the removable point at t = 1 / (2 ROLL_OFF)
        return math.pi / 4 * sinc(1 / (2 * ROLL_OFF))
    return sinc(t) * math.cos(math.pi * ROLL_OFF * t) / (1 - (2 * ROLL_OFF * t) ** 2)


def tap_values():
    centre = SUB_INTERVALS // 2
    peak = max(code_value(code) for code in range(2 ** BITS))
    low = min(code_value(code) for code in range(2 ** BITS))
    return tuple(max(low, min(peak, round(peak * raised_cosine((index - centre) / SUB_INTERVALS_PER_SYMBOL))))
                 for index in range(SUB_INTERVALS))


# COMMON-CENTROID ROW
ROW_ORDER = (3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3)
DUMMY = "dummy"
DUMMIES_PER_END = 1

# VCM comes from replica units inside the row, so that their trip point follows
# the array's gradient. They are put in before the given places of ROW_ORDER.
REPLICA = "replica"
REPLICA_BEFORE = (3, 5, 10, 12)


def row_slots():
    units = []
    for index, bit in enumerate(ROW_ORDER):
        units += [REPLICA] * REPLICA_BEFORE.count(index) + [bit]
    return (DUMMY,) * DUMMIES_PER_END + tuple(units) + (DUMMY,) * DUMMIES_PER_END


def check_row():
    for bit in range(BITS):
        if ROW_ORDER.count(bit) != units(bit):
            raise ValueError(f"row holds {ROW_ORDER.count(bit)} units of bit {bit}, not {units(bit)}")
    if len(ROW_ORDER) != 2 ** BITS - 1:
        raise ValueError(f"row holds {len(ROW_ORDER)} units, not {2 ** BITS - 1}")
    slots = row_slots()
    if slots != slots[::-1]:
        raise ValueError("the row with its replica units is not symmetric about its centre")


check_row()


# SWITCH BOXES
# Bit q has 2^q switch slices, each of four transmission gates and an inverter
# for the complement, so every switch node sees the same time constant.
TGATE_NMOS = Mos(NMOS, w=0.84, l=0.15)
TGATE_PMOS = Mos(PMOS, w=0.84, l=0.35)
LOCAL_INV_NMOS = Mos(NMOS, w=0.42, l=0.15)
LOCAL_INV_PMOS = Mos(PMOS, w=0.84, l=0.35)


def slices(bit):
    return units(bit)


# GM2/GM3 TRIM
# One trim cell is about 0.08 of a unit inverter at tt. Its long devices set the
# fraction and keep its trip point near the unit's; the series switches cut its
# supplies when its finger is off.
TRIM_NMOS = Mos(NMOS, w=0.42, l=14.5)
TRIM_PMOS = Mos(PMOS, w=0.42, l=3.3)
TRIM_SWITCH_NMOS = Mos(NMOS, w=0.42, l=0.15)
TRIM_SWITCH_PMOS = Mos(PMOS, w=0.42, l=0.35)
TRIM_BITS = 3
GM2_CELLS = 12
GM3_BASE_CELLS = 5
TRIM_FINGER_CELLS = (1, 2, 4)  # cells of finger f, switched by TRIM[f]


def gm3_cells(code):
    if not 0 <= code < 2 ** TRIM_BITS:
        raise ValueError(f"trim code {code} is not a {TRIM_BITS}-bit code")
    return GM3_BASE_CELLS + sum(count for bit, count in enumerate(TRIM_FINGER_CELLS) if code >> bit & 1)


def check_trim():
    if len(TRIM_FINGER_CELLS) != TRIM_BITS:
        raise ValueError(f"{len(TRIM_FINGER_CELLS)} trim fingers for {TRIM_BITS} trim bits")
    if gm3_cells(2 ** TRIM_BITS - 1) != GM2_CELLS:
        raise ValueError("gm3 at the highest trim code must equal gm2")


check_trim()


# RESET
RESET_SHORT_NMOS = Mos(NMOS, w=80.0, l=0.15)
RESET_SHORT_PMOS = Mos(PMOS, w=80.0, l=0.35)
RESET_TIE_NMOS = Mos(NMOS, w=40.0, l=0.15)
RESET_TIE_PMOS = Mos(PMOS, w=40.0, l=0.35)
RESET_INV_NMOS = Mos(NMOS, w=1.0, l=0.15)
RESET_INV_PMOS = Mos(PMOS, w=2.0, l=0.35)


# CAPACITORS (um)
@dataclass(frozen=True)
class Plate:
    w: float
    l: float

    def __post_init__(self):
        for name, value in (("W", self.w), ("L", self.l)):
            check_size(f"MIM plate: {name}", value)
        if min(self.w, self.l) >= MIM_SHORT_SIDE_MAX:
            raise SizeError(f"MIM plate {self.w} x {self.l} um has no side under {MIM_SHORT_SIDE_MAX} um")

    @property
    def model(self):
        return f"sky130_fd_pr__{MIM}"


INTEGRATION_CAP = Plate(w=65.5, l=30.5)  # one on each output, about 4 pF
VCM_CAP = Plate(w=31.5, l=31.5)  # about 2 pF


# REGISTER FILE
# Own 8T cell and periphery on the logic devices, no SRAM core rules.
RF_NMOS = "nfet_01v8"
RF_PMOS = "pfet_01v8"
RF_WORDS = 16
RF_BITS = 8
RF_ADDRESS_BITS = 4
RF_ROW_HEIGHT = 4.6  # every bitcell and periphery gate row, rails centred on its edges

CELL_PULL_DOWN = Mos(RF_NMOS, w=0.42, l=0.15)
CELL_PULL_UP = Mos(RF_PMOS, w=0.42, l=0.15)
CELL_ACCESS = Mos(RF_NMOS, w=0.42, l=0.15)
CELL_READ = Mos(RF_NMOS, w=0.42, l=0.15)  # both devices of the read stack

# one finger of a periphery gate; a gate of drive x has x fingers in parallel
GATE_NMOS = Mos(RF_NMOS, w=0.64, l=0.15)
GATE_PMOS = Mos(RF_PMOS, w=0.84, l=0.15)
PRECHARGE_PMOS = Mos(RF_PMOS, w=0.84, l=0.15)
KEEPER_PMOS = Mos(RF_PMOS, w=0.42, l=1.0)

# NAND2 and inverter pairs between the read clock and the replica wordline. None are needed, since
# the extracted path alone holds RDATA for 1.6 ns at ff_hot.
REPLICA_DELAY_STAGES = 0
WRITE_PULSE_STAGES = 5  # NAND2 and inverter pairs that set the write wordline's pulse width
