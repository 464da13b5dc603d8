import shlex
from collections import Counter

import pytest

from meridian_mac import design, regfile, tapreg
from meridian_mac.bench.stimulus import value_code
from meridian_mac.layout import gates as gate_layout
from meridian_mac.layout import route
from meridian_mac.layout import tapreg as floorplan
from test_netlist import flatten, read_spice, run_generator, subckt
from test_netlist_regfile import DEVICES
from gds import labels, written


# GATE LIST
def test_gate_list_passes_its_own_check():
    tapreg.check()


def test_check_refuses_a_gate_that_drives_an_input(monkeypatch):
    gate_list = tapreg.gates()
    bad = regfile.Gate("inv1", "extra", {"A": "ckb", "Y": "RCLK"})
    with pytest.raises(ValueError, match="net RCLK driven by extra"):
        tapreg.check(gate_list + [bad])


def test_check_refuses_an_unread_net():
    gate_list = tapreg.gates() + [regfile.Gate("inv1", "extra", {"A": "ckb", "Y": "spare"})]
    with pytest.raises(ValueError, match="driven but never read: spare"):
        tapreg.check(gate_list)


def test_b1_slave_latch_has_nand3_clocked_gates_with_the_middle_input_high():
    found = {gate.name: gate for gate in tapreg.gates()}
    assert found["taps1_set"].pins == {"A": "tap1_m", "B": "VDD", "C": "RCLK", "Y": "taps1_s"}
    assert found["taps1_reset"].pins == {"A": "taps1_db", "B": "VDD", "C": "RCLK", "Y": "taps1_r"}
    assert found["taps0_set"].kind == "nand2"


def test_check_refuses_an_undriven_net():
    gate_list = [gate for gate in tapreg.gates() if gate.name != "clock"]
    with pytest.raises(ValueError, match="read but never driven: ckb"):
        tapreg.check(gate_list)


# LOGIC OF THE GATE LIST
# Each gate is evaluated as a Boolean function until nothing moves, after every input event. This
# checks the function and the clock phases, not the timing, which tapreg_taps judges.
LOGIC = {
    "inv": lambda inputs: not inputs[0],
    "nand": lambda inputs: not all(inputs),
    "nor": lambda inputs: not any(inputs),
}


def settle(gate_list, levels):
    for _ in range(200):
        moved = False
        for gate in gate_list:
            inputs = [levels[net] for pin, net in gate.pins.items() if pin != regfile.KINDS[gate.kind][-1]]
            value = LOGIC[gate.kind.rstrip("x1248").rstrip("23")](inputs)
            if levels.get(gate.output) != value:
                levels[gate.output] = value
                moved = True
        if not moved:
            return levels
    raise AssertionError("the gate list oscillates")


def play(reads, preset_reads=0, gate_list=None):
    """B and TRIM in the middle of each cycle. reads holds (word, nsel, tload): NSEL and TLOAD are presented
    with the address, just after the edge before the read, and the word appears on RDATA in the read's own
    cycle, after its complement. PRESETN is low until the edge of read preset_reads."""
    gate_list = gate_list or tapreg.gates()
    levels = {net: False for gate in gate_list for net in gate.pins.values()}
    levels.update(VDD=True, VSS=False)
    reads = reads + [(0, 0, 0)]
    found = []

    def drive(**values):
        for name, value in values.items():
            levels[name] = bool(value)
        settle(gate_list, levels)

    def rdata(value):
        drive(**{f"RDATA{bit}": value >> bit & 1 for bit in range(tapreg.DATA_BITS)})

    drive(RCLK=0, PRESETN=preset_reads == 0, NSEL=reads[0][1], TLOAD=reads[0][2])
    for index, (word, _, _) in enumerate(reads):
        drive(RCLK=1)
        following = reads[index + 1] if index + 1 < len(reads) else (0, 0, 0)
        drive(NSEL=following[1], TLOAD=following[2], PRESETN=index >= preset_reads)
        found.append((sum(levels[f"B{bit}"] << bit for bit in range(4)),
                      sum(levels[f"TRIM{bit}"] << bit for bit in range(3))))
        rdata(word ^ 0xFF)
        rdata(word)
        drive(RCLK=0)
    return found


TAPS = [value_code(value) for value in design.tap_values()]
WORDS = [TAPS[2 * index] | TAPS[2 * index + 1] << 4 for index in range(12)]
TRIM_WORD = 0xA5


def tap_reads():
    return [(WORDS[index // 2], index % 2, 0) for index in range(len(TAPS))]


def test_taps_play_in_order_one_cycle_after_their_read():
    found = play([(TRIM_WORD, 0, 1)] + tap_reads())
    assert [b for b, _ in found[2:]] == TAPS


def test_trim_loads_from_the_read_with_tload_and_holds():
    found = play([(0x00, 0, 0), (TRIM_WORD, 0, 1)] + tap_reads())
    assert [trim for _, trim in found[3:]] == [TRIM_WORD & 7] * (len(found) - 3)


def test_presetn_sets_the_trim_whatever_rdata_and_tload_hold():
    found = play([(0x00, 0, 1), (0x00, 0, 1), (0x00, 0, 0), (TRIM_WORD, 0, 1)], preset_reads=3)
    assert [trim for _, trim in found[:4]] == [7, 7, 7, 7]
    assert found[4][1] == TRIM_WORD & 7


def latch_only(gate_list):
    """The gate list of the nsel_latch_only fault: each select's second latch replaced by an inverter."""
    gate_list = [gate for gate in gate_list if not gate.name.startswith(("nsels", "tloads"))]
    joined = {"nsel_m": "nsel_q", "tload_m": "tload_q"}
    gate_list = [regfile.Gate(gate.kind, gate.name, {pin: joined.get(net, net) for pin, net in gate.pins.items()})
                 for gate in gate_list]
    return gate_list + [regfile.Gate("inv1", "nsels_inv", {"A": "nsel_q", "Y": "nsel_qb"}),
                        regfile.Gate("inv1", "tloads_inv", {"A": "tload_q", "Y": "tload_qb"})]


def test_a_select_latch_alone_plays_the_taps_of_a_pair_swapped():
    found = play([(TRIM_WORD, 0, 1)] + tap_reads(), gate_list=latch_only(tapreg.gates()))
    assert [b for b, _ in found[2:6]] == [TAPS[1], TAPS[0], TAPS[3], TAPS[2]]


# SCHEMATIC
@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("netlist")
    result = run_generator(workdir, "spice", "tapreg")
    assert result.returncode == 0, f"{shlex.join(result.args)} failed:\n{result.stderr}"
    subckts = read_spice(workdir / "spice" / "tapreg.spice")
    assert subckt(subckts, "tapreg").ports == list(tapreg.PORTS)
    return flatten(subckts, "tapreg")


def test_device_count_by_model(devices):
    kinds = Counter(gate.kind for gate in tapreg.gates())
    nmos = sum(DEVICES[kind][0] * count for kind, count in kinds.items())
    pmos = sum(DEVICES[kind][1] * count for kind, count in kinds.items())
    found = Counter(cell for _, cell, _, _ in devices)
    assert found == {design.GATE_NMOS.model: nmos, design.GATE_PMOS.model: pmos}


def test_b_drivers_keep_their_sizes(devices):
    nmos = Counter(pins["d"] for _, cell, pins, _ in devices if cell == design.GATE_NMOS.model)
    assert [nmos[f"B{bit}"] for bit in range(tapreg.TAP_BITS)] == [4, 2, 4, 8]
    stages = [len(chain) for chain in tapreg.B_CHAIN]
    assert stages == [3, 2, 2, 2] and tapreg.B_SOURCE == ("qb", "q", "q", "q")


def test_spare_nand_inputs_are_tied_high(devices):
    # each chain's first NAND and the clocked gates of B1's slave latch
    tied = Counter(name.split(".")[0] for name, cell, pins, _ in devices
                   if cell == design.GATE_NMOS.model and pins["g"] == "VDD")
    assert tied == {"xbdrive0_0": 2, "xbdrive1_0": 2, "xbdrive2_0": 2, "xbdrive3_0": 4,
                    "xtaps1_set": 1, "xtaps1_reset": 1}


# LAYOUT
@pytest.fixture(scope="module")
def drawn():
    return floorplan.tapreg_layout()


def test_every_gate_is_placed_once(drawn):
    assert sorted(name for name, *_ in drawn.plan.cells) == sorted(gate.name for gate in tapreg.gates())


def test_every_port_is_labelled_in_the_top_cell(tmp_path_factory, drawn):
    layout, cell = written(tmp_path_factory, drawn)
    found = set(labels(layout, cell, "met2")) | set(labels(layout, cell, "met4"))
    assert found == set(tapreg.PORTS)


def test_rows_stay_inside_the_outline(drawn):
    for name, x, row, width in drawn.plan.cells:
        assert floorplan.EDGE - 1e-6 <= x and x + width <= floorplan.EDGE + floorplan.WIDTH + 1e-6, name


def test_a_row_wider_than_the_block_is_refused(monkeypatch):
    monkeypatch.setattr(floorplan, "ROWS", floorplan.ROWS[:-2] + (floorplan.ROWS[-2] + floorplan.ROWS[-1],))
    with pytest.raises(ValueError, match="wider than"):
        floorplan.tapreg_layout()


def test_two_mux3_gates_sit_in_the_rows_beside_b3(drawn):
    rows = {name: row for name, _, row, _ in drawn.plan.cells}
    assert (rows["mux3_low"], rows["mux3"], rows["mux3_high"]) == (5, 6, 7)


def test_the_layout_of_the_latch_only_fault_routes(monkeypatch):
    faulty = latch_only(tapreg.gates())
    monkeypatch.setattr(tapreg, "gates", lambda: faulty)
    assert not floorplan.clashes(floorplan.tapreg_layout().route)


def test_b_columns_are_a_column_apart(drawn):
    xs = sorted(drawn.route.columns[f"B{bit}"][0] for bit in range(tapreg.TAP_BITS))
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 2 * route.COLUMN_PITCH - 1e-6


def test_no_met2_stubs_come_too_close(drawn):
    assert floorplan.clashes(drawn.route) == []


def stubs(*items):
    result = route.Route()
    result.stubs = [(net, x, low, high, []) for net, x, low, high in items]
    return result


def test_stubs_side_by_side_clash_inside_the_met2_space():
    reach = route.STUB + floorplan.MET2_SPACE
    assert floorplan.clashes(stubs(("a", 1.0, 0.0, 2.0), ("b", 1.0 + reach - 0.005, 1.0, 3.0)))
    assert not floorplan.clashes(stubs(("a", 1.0, 0.0, 2.0), ("b", 1.0 + reach, 1.0, 3.0)))


def test_stubs_end_to_end_clash_inside_the_met2_space():
    gap = 2 * route.STUB_END + floorplan.MET2_SPACE
    assert floorplan.clashes(stubs(("a", 1.0, 0.0, 1.0), ("b", 1.0, 1.0 + gap - 0.005, 2.0)))
    assert not floorplan.clashes(stubs(("a", 1.0, 0.0, 1.0), ("b", 1.0, 1.0 + gap, 2.0)))


def test_stubs_of_one_net_do_not_clash():
    assert not floorplan.clashes(stubs(("a", 1.0, 0.0, 2.0), ("a", 1.1, 1.0, 3.0)))


def test_mirroring_clears_rail_stubs_that_reach_the_next_row(monkeypatch):
    # an earlier arrangement, in which two rail stubs of B1's row ran into stubs of B2's
    monkeypatch.setattr(tapreg, "B_ENTRY", ("B", "A", "A", "C"))
    monkeypatch.setattr(floorplan, "MOVED", {"mux3_low": (7, "left"), "mux3_high": (7, "left")})
    _, plan, result, _ = floorplan.draw(set())
    assert floorplan.rail_gates(plan, floorplan.clashes(result)) == {"bdrive1_0", "taps1_reset"}
    drawn = floorplan.tapreg_layout()
    assert drawn.plan.mirrored == {"bdrive1_0", "taps1_reset"} and not floorplan.clashes(drawn.route)


def test_a_clash_that_mirroring_leaves_is_refused(monkeypatch):
    clash = (("VDD", 1.0, 0.0, 1.0), ("spare", 1.0, 1.1, 2.0))
    monkeypatch.setattr(floorplan, "clashes", lambda result: [clash])
    with pytest.raises(route.RouteError, match="met2 stubs closer than 0.14 um"):
        floorplan.tapreg_layout()


def test_a_gate_in_no_row_is_refused(monkeypatch):
    monkeypatch.setattr(floorplan, "ROWS", floorplan.ROWS[:-1])
    with pytest.raises(ValueError, match="gates in no row of tapreg: tmux2"):
        floorplan.rows()
