import re
import subprocess
from collections import Counter

import pytest

from conftest import ROOT
from meridian_mac.bench.files import read_file
from sim import simulate

CHARACTERISATION = "signoff/characterisation.toml"
DEVICE_FIGURES = ["i_n_ua", "i_p_ua", "i_stack_ua", "i_keeper_ua", "sense_trip_v", "c_gate_ff", "c_drain_ff"]
RDATA_LOAD_FF = 5.0  # the bench's load on each RDATA
SUPPLIES = {"VDD", "VSS"}

# The replica path that opens the output latches, from RCLK to RDATA0 falling, which takes the latch's two
# stages. Each gate stage: its output net, the drive as multiples of one finger's saturation current, and
# whether it pulls down. The stacked NANDs give a finger's current over their stack height.
GATES_BEFORE = [("rclk1", 2, True), ("rclkd", 8, False), ("rep_pre_b", 2 / 3, True), ("rep_pre", 4, False),
                ("rrep_b", 1 / 2, True), ("rwlr", 2, False)]
GATES_AFTER = [("senser", 2, False), ("enb", 1, True), ("en", 8, False), ("rdata0_s", 1 / 2, True),
               ("rdq0", 1, False), ("RDATA0", 1 / 2, True)]


def net_capacitance(netlist, device):
    """Wiring (every extracted capacitor counted to ground), gate and diffusion capacitance per net, in fF."""
    total = Counter()
    gate_per_um = device["c_gate_ff"] / (0.64 + 0.84)
    drain_per_um = device["c_drain_ff"] / 0.64
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if not parts:
            continue
        if parts[0].upper().startswith("C") and len(parts) >= 4:
            for net in parts[1:3]:
                total[net] += float(parts[3]) * 1e15
        elif parts[0].upper().startswith("X") and "sky130_fd_pr__" in line:
            drain, gate, source = parts[1:4]
            width = float(re.search(r"\bw=([\d.]+)", line).group(1))
            length = float(re.search(r"\bl=([\d.]+)", line).group(1))
            total[gate] += gate_per_um * width * length / 0.15
            for net in (drain, source):
                total[net] += drain_per_um * width
    return total


def hand_access_ns(capacitance, device, vdd):
    """Each gate stage takes the step delay C VDD / 2 I of its own load plus that of the stage before it,
    for the ramp at its input. RBL falls at the read stack's current less the keeper's, from VDD to the
    sense gate's trip point."""
    steps = []
    for net, drive, pulls_down in GATES_BEFORE:
        current = drive * (device["i_n_ua"] if pulls_down else device["i_p_ua"]) * 1e-6
        steps.append(capacitance[net] * 1e-15 * vdd / 2 / current)
    discharge = (device["i_stack_ua"] - device["i_keeper_ua"]) * 1e-6
    steps.append(capacitance["rblr"] * 1e-15 * (vdd - device["sense_trip_v"]) / discharge)
    for net, drive, pulls_down in GATES_AFTER:
        current = drive * (device["i_n_ua"] if pulls_down else device["i_p_ua"]) * 1e-6
        load = capacitance[net] + (RDATA_LOAD_FF if net.startswith("RDATA") else 0.0)
        steps.append(load * 1e-15 * vdd / 2 / current)
    return (sum(steps) + sum(steps[:-1])) * 1e9


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    out = tmp_path_factory.mktemp("access")
    device = read_file(simulate("rf_drive_op", out / "drive", ("gm_unit",), CHARACTERISATION) / "run.log", DEVICE_FIGURES)

    done = subprocess.run(["signoff", "extract", "signoff/meridian.toml", "regfile"], cwd=ROOT, capture_output=True,
                          text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = ROOT / "build" / "extracted" / "regfile.spice"
    assert netlist.exists(), "signoff extract wrote no build/extracted/regfile.spice"

    command = ["signoff", "sim", "signoff/meridian.toml", "rf_read", "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(out / "read")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert done.returncode == 0, done.stdout + done.stderr
    found = re.search(r"access_ns\s*=\s*([-+\d.eE]+)", done.stdout)
    assert found, f"rf_read printed no access_ns:\n{done.stdout}"
    return device, net_capacitance(netlist, device), float(found.group(1))


@pytest.mark.sim
def test_read_access_against_the_hand_estimate(tt):
    device, capacitance, access = tt
    hand = hand_access_ns(capacitance, device, 1.4)
    assert access / hand == pytest.approx(1.0, abs=0.35), f"rf_read access {access:.3g} ns, by hand {hand:.3g} ns"


def test_estimate_doubles_with_the_load():
    device = dict(i_n_ua=150.0, i_p_ua=75.0, i_stack_ua=50.0, i_keeper_ua=5.0, sense_trip_v=0.75, c_gate_ff=1.7,
                  c_drain_ff=0.25)
    nets = [net for net, _, _ in GATES_BEFORE + GATES_AFTER] + ["rblr"]
    light = Counter({net: 10.0 for net in nets})
    heavy = Counter({net: 20.0 + (RDATA_LOAD_FF if net.startswith("RDATA") else 0.0) for net in nets})
    assert hand_access_ns(heavy, device, 1.4) == pytest.approx(2 * hand_access_ns(light, device, 1.4))


def test_estimate_of_the_discharge_by_hand():
    device = dict(i_n_ua=140.0, i_p_ua=70.0, i_stack_ua=50.0, i_keeper_ua=5.0, sense_trip_v=0.7, c_gate_ff=1.7,
                  c_drain_ff=0.25)
    capacitance = Counter({"rblr": 45.0})
    # discharge 45 fF x 0.7 V / 45 uA = 0.7 ns, once for itself and once for the ramp into the sense gate;
    # the bench load alone on RDATA0, 5 fF x 0.7 V / 70 uA = 0.05 ns
    assert hand_access_ns(capacitance, device, 1.4) == pytest.approx(0.7 + 0.7 + 0.05, rel=1e-6)
