import shlex
from collections import Counter

import pytest

from meridian_mac import design, regfile
from test_netlist import flatten, multiplier_lines, read_spice, run_generator, subckt

NMOS = design.GATE_NMOS.model
PMOS = design.GATE_PMOS.model
DEVICES = {  # NMOS and PMOS of each gate kind
    "inv1": (1, 1), "inv2": (2, 2), "inv4": (4, 4), "inv8": (8, 8), "nand2": (2, 2), "nand3": (3, 3),
    "nand2x2": (4, 4), "nand3x2": (6, 6), "nor2": (2, 2), "nor3": (3, 3), "precharge": (0, 1), "keeper": (0, 1),
}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("netlist")
    result = run_generator(workdir, "spice", "regfile")
    assert result.returncode == 0, f"{shlex.join(result.args)} failed:\n{result.stderr}"
    return workdir / "spice" / "regfile.spice"


@pytest.fixture(scope="module")
def devices(netlist):
    return flatten(read_spice(netlist), "regfile")


def named(devices, prefix):
    return {name[len(prefix):]: (cell, pins, params) for name, cell, pins, params in devices if name.startswith(prefix)}


def size(mos):
    return mos.model, mos.w, mos.l


# PORTS AND DEVICES
def test_ports_in_order(netlist):
    assert subckt(read_spice(netlist), "regfile").ports == list(regfile.PORTS)
    assert regfile.PORTS[:3] == ("WCLK", "WE", "WADDR0") and regfile.PORTS[-2:] == ("VDD", "VSS")


def test_every_gate_kind_has_a_device_count():
    assert set(DEVICES) == set(regfile.KINDS)


def test_device_count_by_model(devices):
    gates = Counter(gate.kind for gate in regfile.all_gates())
    periphery_n = sum(DEVICES[kind][0] * count for kind, count in gates.items())
    periphery_p = sum(DEVICES[kind][1] * count for kind, count in gates.items())
    cells = design.RF_WORDS * design.RF_BITS
    replicas = design.RF_WORDS + 1
    counts = Counter(cell for _, cell, _, _ in devices)
    assert counts == {NMOS: periphery_n + 6 * cells + 2 * replicas, PMOS: periphery_p + 2 * cells}
    assert set(counts) == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def test_sizes_follow_design(devices):
    found = Counter((cell, params["w"], params["l"]) for _, cell, _, params in devices)
    expected = {size(design.GATE_NMOS), size(design.GATE_PMOS), size(design.KEEPER_PMOS), size(design.PRECHARGE_PMOS),
                size(design.CELL_PULL_DOWN), size(design.CELL_PULL_UP), size(design.CELL_ACCESS), size(design.CELL_READ)}
    assert set(found) == expected
    assert found[size(design.KEEPER_PMOS)] == design.RF_BITS + 1


def test_no_multiplier(netlist):
    assert multiplier_lines(netlist) == []


def test_net_names_differ_in_more_than_case(devices):
    nets = {net for _, _, pins, _ in devices for net in pins.values()}
    folded = Counter(net.lower() for net in nets)
    assert [net for net, count in folded.items() if count > 1] == []


# ARRAY
def test_one_bitcell(devices):
    cell = named(devices, "xbit5_3.")
    assert len(cell) == 8
    lines = dict(VSS="VSS", VDD="VDD", Q="xbit5_3.Q", QB="xbit5_3.QB", STACK="xbit5_3.STACK")
    expected = {
        "xpd_q": (size(design.CELL_PULL_DOWN), ("Q", "QB", "VSS", "VSS")),
        "xpu_q": (size(design.CELL_PULL_UP), ("Q", "QB", "VDD", "VDD")),
        "xaccess_q": (size(design.CELL_ACCESS), ("wbl3", "wwl5", "Q", "VSS")),
        "xpd_qb": (size(design.CELL_PULL_DOWN), ("QB", "Q", "VSS", "VSS")),
        "xpu_qb": (size(design.CELL_PULL_UP), ("QB", "Q", "VDD", "VDD")),
        "xaccess_qb": (size(design.CELL_ACCESS), ("wblb3", "wwl5", "QB", "VSS")),
        "xread": (size(design.CELL_READ), ("rbl3", "rwl5", "STACK", "VSS")),
        "xread_pd": (size(design.CELL_READ), ("STACK", "QB", "VSS", "VSS")),
    }
    for name, (kind, nets) in expected.items():
        model, pins, params = cell[name]
        assert (model, params["w"], params["l"]) == kind, name
        assert tuple(pins[pin] for pin in "dgsb") == tuple(lines.get(net, net) for net in nets), name


def test_every_word_and_bit_has_its_lines(devices):
    reads = Counter((pins["d"], pins["g"]) for name, _, pins, _ in devices if name.endswith(".xread") and name.startswith("xbit"))
    assert reads == {(f"rbl{bit}", f"rwl{row}"): 1 for row in range(design.RF_WORDS) for bit in range(design.RF_BITS)}
    access = Counter((pins["d"], pins["g"]) for name, _, pins, _ in devices if ".xaccess_" in name)
    assert access == {(f"{line}{bit}", f"wwl{row}"): 1 for row in range(design.RF_WORDS)
                      for bit in range(design.RF_BITS) for line in ("wbl", "wblb")}


def test_replica_column(devices):
    stacks = [(name, pins) for name, _, pins, _ in devices if name.startswith("xreplica")]
    upper = Counter(pins["g"] for name, pins in stacks if name.endswith(".xread"))
    assert upper == {"VSS": design.RF_WORDS, "rwlr": 1}
    assert all(pins["d"] == "rblr" for name, pins in stacks if name.endswith(".xread"))
    assert all(pins["g"] == "VDD" and pins["s"] == "VSS" for name, pins in stacks if name.endswith(".xread_pd"))
    loads = [name for name, _, pins, _ in devices if "rblr" in (pins["d"], pins["s"])]
    assert len(loads) == design.RF_WORDS + 1 + 2  # the stacks, its precharge and its keeper


# PERIPHERY
def test_one_row_driver(devices):
    nand = named(devices, "xrrow6_n.")
    assert {name: (pins["d"], pins["g"], pins["s"]) for name, (_, pins, _) in nand.items()} == {
        "xna": ("rrow6_b", "rpre0_2", "xrrow6_n.stack0"),
        "xnb": ("xrrow6_n.stack0", "rpre1_1", "VSS"),
        "xpa": ("rrow6_b", "rpre0_2", "VDD"),
        "xpb": ("rrow6_b", "rpre1_1", "VDD"),
    }
    driver = named(devices, "xrrow6.")
    assert sorted((cell, pins["d"], pins["g"], pins["s"]) for cell, pins, _ in driver.values()) == sorted(
        [(NMOS, "rwl6", "rrow6_b", "VSS")] * 2 + [(PMOS, "rwl6", "rrow6_b", "VDD")] * 2)


def test_read_column_and_output_latch(devices):
    precharge = named(devices, "xprecharge4.")["xp"]
    assert (precharge[1]["d"], precharge[1]["g"], precharge[1]["s"]) == ("rbl4", "pcb", "VDD")
    keeper = named(devices, "xkeeper4.")["xp"]
    assert (keeper[1]["d"], keeper[1]["g"], keeper[1]["s"]) == ("rbl4", "sense4", "VDD")
    driven = {pins["g"] for name, _, pins, _ in devices if name.startswith("xrdata4_")}
    assert {"sense4", "en"} <= driven
    outputs = {pins["d"] for name, _, pins, _ in devices if name.startswith("xrdata4_qb.")}
    assert "RDATA4" in outputs


def test_gate_count_follows_the_replica_delay(devices):
    stages = {name.split(".")[0] for name, _, _, _ in devices if name.startswith("xrep_delay")}
    assert len(stages) == 2 * design.REPLICA_DELAY_STAGES


def test_write_input_latch_closes_on_the_port_clock(devices):
    nor = named(devices, "xwdata5_set.")
    assert {name: (pins["d"], pins["g"], pins["s"]) for name, (_, pins, _) in nor.items()} == {
        "xpa": ("wdata5_s", "wdata5_db", "xwdata5_set.stack0"),
        "xpb": ("xwdata5_set.stack0", "WCLK", "xwdata5_set.stack1"),
        "xpc": ("xwdata5_set.stack1", "wbusy", "VDD"),
        "xna": ("wdata5_s", "wdata5_db", "VSS"),
        "xnb": ("wdata5_s", "WCLK", "VSS"),
        "xnc": ("wdata5_s", "wbusy", "VSS"),
    }


# GATE LIST
def test_gate_list_passes_its_own_check():
    regfile.check()


def test_gate_list_check_finds_an_unread_net(monkeypatch):
    periphery = regfile.periphery

    def with_spare_gate():
        gates, replica_in = periphery()
        return gates + [regfile.Gate("inv1", "spare", {"A": "RCLK", "Y": "spare_out"})], replica_in

    monkeypatch.setattr(regfile, "periphery", with_spare_gate)
    with pytest.raises(ValueError, match="nets driven but never read: spare_out"):
        regfile.check()
