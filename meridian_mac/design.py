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
            if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
                raise SizeError(f"{self.device}: {name} = {value!r} is not a size in um")
            if abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
                raise SizeError(f"{self.device}: {name} = {value} um is off the kit's {GRID_UM} um grid")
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


# COMMON-CENTROID ROW
ROW_ORDER = (3, 2, 3, 1, 3, 2, 3, 0, 3, 2, 3, 1, 3, 2, 3)
DUMMY = "dummy"
DUMMIES_PER_END = 1


def row_slots():
    return (DUMMY,) * DUMMIES_PER_END + ROW_ORDER + (DUMMY,) * DUMMIES_PER_END


def check_row():
    for bit in range(BITS):
        if ROW_ORDER.count(bit) != units(bit):
            raise ValueError(f"row holds {ROW_ORDER.count(bit)} units of bit {bit}, not {units(bit)}")
    if len(ROW_ORDER) != 2 ** BITS - 1:
        raise ValueError(f"row holds {len(ROW_ORDER)} units, not {2 ** BITS - 1}")


check_row()
