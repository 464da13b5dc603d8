import argparse
import math
import sys
from pathlib import Path

from meridian_mac.bench.files import MeasureError, post, read_file
from meridian_mac.bench.stimulus import INL_SUB_INTERVALS, SUB_INTERVAL_NS, inl_schedule, window_schedule
from meridian_mac.bench.trim import choose, read_table
from meridian_mac.design import BITS, code_value, tap_values


# LINEARITY
def endpoint_linearity(currents):
    """LSB, INL and DNL of {value: current} against the line through the lowest and highest value."""
    values = sorted(currents)
    if len(values) < 2 or values != list(range(values[0], values[-1] + 1)):
        raise MeasureError(f"the values {values} are not a run of whole numbers without gaps")
    if bad := [value for value in values if not math.isfinite(currents[value])]:
        raise MeasureError(f"no finite current at the values {bad}")
    low, high = values[0], values[-1]
    lsb = (currents[high] - currents[low]) / (high - low)
    if not lsb > 0:
        raise MeasureError(f"LSB is {lsb:.6g}, so value {high} gives no more current than value {low}")
    inl = max(abs((currents[value] - currents[low]) / lsb - (value - low)) for value in values)
    dnl = max(abs((currents[value + 1] - currents[value]) / lsb - 1) for value in values[:-1])
    return lsb, inl, dnl


def code_names():
    return [f"i_code{code}_ua" for code in range(2 ** BITS)]


def row_linearity(path):
    found = read_file(path, code_names(), every_line=True)
    return endpoint_linearity({code_value(code): found[name] for code, name in enumerate(code_names())})


# INTEGRATED CHARGE
def boundary_names(schedule):
    return [f"v_b{boundary}" for boundary in range(schedule.boundaries)]


def read_boundaries(path, schedule):
    """trim_code and the differential output at every boundary of the schedule, as mac_inl writes them."""
    names = ["trim_code"] + boundary_names(schedule)
    found = read_file(path, names, every_line=True)
    return int(found["trim_code"]), [found[name] for name in names[1:]]


def dynamic_errors(volts, static, steps, leak, lsb):
    """Error of each step of the alternating case in LSB, against its code's settled static step.

    The static step of a code runs from volts[start] to volts[end]. With the leak factor
    exp(-6.25 ns / tau), a step of that code from any other level v is predicted to end at
    end + (v - start) * leak.
    """
    if not 0 < leak <= 1:
        raise MeasureError(f"leak factor {leak} is not in (0, 1]")
    errors = []
    for value, start, end in steps:
        static_start, static_end = (volts[boundary] for boundary in static[value])
        predicted = static_end + (volts[start] - static_start) * leak
        errors.append((volts[end] - predicted) / lsb)
    return errors


def inl_figures(volts, schedule, g_dm_us, c_dm_pf):
    charges = {value: volts[end] for value, _, end in schedule.reads["inl"]}
    lsb, inl, dnl = endpoint_linearity(charges)
    if not (g_dm_us > 0 and c_dm_pf > 0):
        raise MeasureError(f"G_dm {g_dm_us} uS and C {c_dm_pf} pF must be positive for the leak")
    leak = math.exp(-SUB_INTERVAL_NS * 1e-9 * g_dm_us * 1e-6 / (c_dm_pf * 1e-12))
    errors = dynamic_errors(volts, schedule.reads["static"], schedule.reads["dynamic"], leak, lsb / INL_SUB_INTERVALS)
    return {"lsb_mv": lsb * 1e3, "inl_lsb": inl, "dnl_lsb": dnl, "dyn_err_lsb": max(abs(error) for error in errors)}


def read_run(folder, schedule):
    """The trim code that the run chose, from its trim table, and its output at every boundary."""
    code, volts = read_boundaries(Path(folder) / "boundaries.txt", schedule)
    chosen = choose(read_table(Path(folder) / "gain_table.txt"))
    if chosen.code != code:
        raise MeasureError(f"the deck ran trim code {code}, but its trim table gives {chosen.code}")
    return chosen, volts


def mac_inl(folder):
    schedule = inl_schedule()
    chosen, volts = read_run(folder, schedule)
    return {"trim_code": chosen.code, **inl_figures(volts, schedule, chosen.corner.g_dm, chosen.c_dm)}


# WINDOW
FULL_SCALE_V = 0.05  # differential input of mac_inl and mac_window


def window_figures(volts, schedule, gm13_us, c_dm_pf):
    """Parked offset, gain of the tap window against the ideal sum of its taps, and the reset's residue."""
    if not (gm13_us > 0 and c_dm_pf > 0):
        raise MeasureError(f"gm13 {gm13_us} uS and C {c_dm_pf} pF must be positive")
    # one tap unit over one sub-interval: a unit gm is gm13 / 13, and each output takes half the drive
    unit_v = gm13_us * 1e-6 / 13 * FULL_SCALE_V * SUB_INTERVAL_NS * 1e-9 / (c_dm_pf * 1e-12)
    ideal = sum(tap_values()) * unit_v
    window = volts[schedule.reads["window"]]
    if not window > 0:
        raise MeasureError(f"the window of the tap vector ends at {window:.4g} V, not above zero")
    return {
        "offset_mv": volts[schedule.reads["parked"]] * 1e3,
        "window_mv": window * 1e3,
        "window_gain": window / ideal,
        "reset_residue_pct": abs(volts[schedule.reads["residue"]]) / window * 100,
    }


def mac_window(folder):
    schedule = window_schedule()
    chosen, volts = read_run(folder, schedule)
    figures = window_figures(volts, schedule, chosen.corner.gm13, chosen.c_dm)
    return {"trim_code": chosen.code, **figures, "tau_ns": chosen.tau_ns}


# POST STEP
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meridian_mac.bench.measure")
    benches = parser.add_subparsers(dest="bench", required=True)
    benches.add_parser("gm_weights", help="INL and DNL of the row").add_argument("codes", help="the code currents that gm_weights writes")
    benches.add_parser("mac_inl", help="INL, DNL and dynamic error of mac").add_argument("folder", help="the run's folder")
    benches.add_parser("mac_window", help="offset, window gain and reset residue of mac").add_argument("folder", help="the run's folder")
    args = parser.parse_args(argv)

    def figures():
        if args.bench == "gm_weights":
            lsb, inl, dnl = row_linearity(args.codes)
            return {"lsb_ua": lsb, "inl_lsb": inl, "dnl_lsb": dnl}
        return mac_inl(args.folder) if args.bench == "mac_inl" else mac_window(args.folder)

    return post(figures, MeasureError)


if __name__ == "__main__":
    sys.exit(main())
