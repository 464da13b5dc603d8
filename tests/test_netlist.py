import os
import re
import shlex
import subprocess
from collections import Counter
from dataclasses import dataclass, field

import pytest

from conftest import CASES, ROOT
from meridian_mac import design

HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
NETLIST_CASES = CASES / "netlist"
CELLS = ("gm_unit", "gm_row", "switch_slice", "switch_boxes", "trim_cell", "compensation", "reset", "mac")
KIT_CELLS = {f"sky130_fd_pr__{device}" for device in design.DEVICE_RANGES}
MIM_CELL = f"sky130_fd_pr__{design.MIM}"
UNIT_PORTS = ["A", "B", "OUTP", "OUTN", "VDD", "VSS"]
ROW_PORTS = ["A0", "A1", "A2", "A3", "B0", "B1", "B2", "B3", "OUTP", "OUTN", "VCM", "VDD", "VSS"]
MOS_PINS = ("d", "g", "s", "b")
MIM_PINS = ("c0", "c1")


# SPICE READER
class SpiceError(ValueError):
    pass


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    params: dict
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


# Hdl21 writes comment lines between the parts of an instance, so comments are
# dropped before the continuation lines are joined.
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpiceError(f"line {number}: continuation with nothing to continue")
            lines[-1][1].append(stripped[1:])
        else:
            lines.append((number, [stripped]))
    return [(number, " ".join(parts).split()) for number, parts in lines]


def parse_value(text, where):
    if len(text) >= 2 and text[0] == text[-1] == "'":
        text = text[1:-1]
    try:
        return float(text)
    except ValueError:
        raise SpiceError(f"{where}: value {text!r} is not a plain number") from None


def parse_instance(number, tokens):
    where = f"line {number}"
    positional = [token for token in tokens if "=" not in token]
    if tokens[: len(positional)] != positional:
        raise SpiceError(f"{where}: net or cell name after a parameter")
    if len(positional) < 3:
        raise SpiceError(f"{where}: instance {tokens[0]} needs nets and a cell name")
    params = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not key or not value or key.lower() in params:
            raise SpiceError(f"{where}: garbled parameter {token!r}")
        params[key.lower()] = parse_value(value, where)
    return Instance(tokens[0], positional[1:-1], positional[-1], params, number)


def read_spice(path):
    subckts = {}
    current = None
    for number, tokens in logical_lines(path.read_text()):
        card = tokens[0].lower()
        if card == ".subckt":
            if current is not None:
                raise SpiceError(f"line {number}: .subckt inside {current.name}")
            if len(tokens) < 2 or tokens[1] in subckts:
                raise SpiceError(f"line {number}: subcircuit without a name or defined twice")
            if any("=" in token for token in tokens[2:]):
                raise SpiceError(f"line {number}: subcircuit {tokens[1]} has parameters")
            current = Subckt(tokens[1], tokens[2:])
        elif card == ".ends":
            if current is None or len(tokens) > 2 or tokens[1:] not in ([], [current.name]):
                raise SpiceError(f"line {number}: .ends without its .subckt")
            subckts[current.name] = current
            current = None
        elif card.startswith("x") and current is not None:
            instance = parse_instance(number, tokens)
            if any(other.name == instance.name for other in current.instances):
                raise SpiceError(f"line {number}: instance {instance.name} defined twice")
            current.instances.append(instance)
        else:
            raise SpiceError(f"line {number}: unexpected {' '.join(tokens)!r}")
    if current is not None:
        raise SpiceError(f"subcircuit {current.name} has no .ends")
    if not subckts:
        raise SpiceError(f"{path.name}: no subcircuit")
    return subckts


def subckt(subckts, name):
    if name not in subckts:
        raise SpiceError(f"no subcircuit {name} (found {', '.join(subckts)})")
    return subckts[name]


def flatten(subckts, top, nets=None, path=""):
    cell = subckt(subckts, top)
    nets = nets or {port: port for port in cell.ports}
    devices = []
    for instance in cell.instances:
        outer = [nets.get(net, f"{path}{net}") for net in instance.nets]
        name = f"{path}{instance.name}"
        if instance.cell in KIT_CELLS or instance.cell == MIM_CELL:
            pins = MIM_PINS if instance.cell == MIM_CELL else MOS_PINS
            if len(outer) != len(pins):
                raise SpiceError(f"line {instance.line}: {instance.cell} needs {len(pins)} nets")
            devices.append((name, instance.cell, dict(zip(pins, outer)), instance.params))
            continue
        inner = subckt(subckts, instance.cell)
        if len(outer) != len(inner.ports):
            raise SpiceError(
                f"line {instance.line}: {instance.name} has {len(outer)} nets, "
                f"{inner.name} has {len(inner.ports)} ports"
            )
        devices += flatten(subckts, inner.name, dict(zip(inner.ports, outer)), f"{name}.")
    return devices


def multiplier_lines(path):
    pattern = re.compile(r"(?<![\w.])(m|mult)\s*=", re.IGNORECASE)
    return [number for number, tokens in logical_lines(path.read_text()) if pattern.search(" ".join(tokens))]


# GENERATOR
def run_generator(workdir, *args):
    if not HDL_PYTHON.exists():
        pytest.fail(f"{HDL_PYTHON} is missing. Create it with 'make venvs' before running these tests.")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [str(HDL_PYTHON), "-m", "meridian_mac.netlist", *args]
    return subprocess.run(command, cwd=workdir, env=env, capture_output=True, text=True, timeout=300)


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("netlist")
    result = run_generator(workdir, "spice", *CELLS)
    assert result.returncode == 0, f"{shlex.join(result.args)} failed:\n{result.stderr}"
    return {cell: workdir / "spice" / f"{cell}.spice" for cell in CELLS}


def test_generator_writes_each_cell(netlists):
    for path in netlists.values():
        assert path.is_file()


def test_unknown_cell_exits_non_zero(tmp_path):
    result = run_generator(tmp_path, "spice", "gm_unit", "gm_bogus")
    assert result.returncode != 0
    assert "unknown cell gm_bogus" in result.stderr
    assert not (tmp_path / "spice" / "gm_unit.spice").exists()


def test_absolute_outdir_is_refused(tmp_path):
    result = run_generator(tmp_path, str(tmp_path / "spice"), "gm_unit")
    assert result.returncode != 0
    assert "relative" in result.stderr


# UNIT TRANSCONDUCTOR
def mos_kind(mos):
    return mos.model, mos.w, mos.l


def test_unit_ports(netlists):
    assert subckt(read_spice(netlists["gm_unit"]), "gm_unit").ports == UNIT_PORTS


@pytest.mark.parametrize("gate, drain", [("A", "OUTN"), ("B", "OUTP")])
def test_unit_inverter(netlists, gate, drain):
    devices = flatten(read_spice(netlists["gm_unit"]), "gm_unit")
    assert len(devices) == 4
    inverter = [(cell, pins, params) for _, cell, pins, params in devices if pins["g"] == gate]
    found = Counter((cell, params["w"], params["l"]) for cell, _, params in inverter)
    assert found == Counter([mos_kind(design.UNIT_NMOS), mos_kind(design.UNIT_PMOS)])
    for cell, pins, params in inverter:
        supply = "VSS" if cell == design.UNIT_NMOS.model else "VDD"
        assert pins == {"d": drain, "g": gate, "s": supply, "b": supply}
        assert set(params) == {"w", "l"}


# COMMON-CENTROID ROW
def expected_unit_nets(entry):
    if entry == design.DUMMY:
        return ["VSS", "VSS", "VDD", "VDD", "VDD", "VSS"]
    if entry == design.REPLICA:
        return ["VCM", "VCM", "VCM", "VCM", "VDD", "VSS"]
    return [f"A{entry}", f"B{entry}", "OUTP", "OUTN", "VDD", "VSS"]


def test_row_ports(netlists):
    assert subckt(read_spice(netlists["gm_row"]), "gm_row").ports == ROW_PORTS


def test_row_slots_follow_design(netlists):
    row = subckt(read_spice(netlists["gm_row"]), "gm_row")
    slots = design.row_slots()
    assert [instance.name for instance in row.instances] == [f"x{slot}" for slot in range(len(slots))]
    for instance, entry in zip(row.instances, slots):
        assert instance.cell == "gm_unit"
        assert instance.params == {}
        assert instance.nets == expected_unit_nets(entry), instance.name


def test_row_flattens_to_own_unit(netlists):
    subckts = read_spice(netlists["gm_row"])
    assert subckt(subckts, "gm_unit").ports == UNIT_PORTS
    devices = flatten(subckts, "gm_row")
    kinds = Counter((cell, params["w"], params["l"]) for _, cell, _, params in devices)
    assert kinds == {mos_kind(design.UNIT_NMOS): 42, mos_kind(design.UNIT_PMOS): 42}


def test_row_units_per_bit(netlists):
    devices = flatten(read_spice(netlists["gm_row"]), "gm_row")
    drains = Counter((pins["g"], pins["d"]) for _, cell, pins, _ in devices if cell == design.UNIT_NMOS.model)
    for bit in range(design.BITS):
        assert drains[f"A{bit}", "OUTN"] == design.units(bit) == [1, 2, 4, 8][bit]
        assert drains[f"B{bit}", "OUTP"] == design.units(bit)
    assert drains["VSS", "VDD"] == 4
    assert drains["VCM", "VCM"] == 8


@pytest.mark.parametrize("cell", CELLS)
def test_no_multiplier(netlists, cell):
    assert multiplier_lines(netlists[cell]) == []


# READER
def test_reader_reads_inverter_case():
    subckts = read_spice(NETLIST_CASES / "inverter.spice")
    devices = flatten(subckts, "inv")
    assert [(name, cell) for name, cell, _, _ in devices] == [
        ("xn", "sky130_fd_pr__nfet_01v8_lvt"),
        ("XP", "sky130_fd_pr__pfet_01v8_lvt"),
    ]
    assert devices[0][2] == {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"}
    assert devices[1][3] == {"w": 0.42, "l": 0.35}


@pytest.mark.parametrize(
    "case, message",
    [
        ("garbled_value.spice", "not a plain number"),
        ("garbled_param.spice", "garbled parameter"),
        ("stray_line.spice", "unexpected"),
        ("no_ends.spice", "no .ends"),
        ("empty.spice", "no subcircuit"),
    ],
)
def test_reader_refuses_garbled_file(case, message):
    with pytest.raises(SpiceError, match=message):
        read_spice(NETLIST_CASES / case)


def test_reader_refuses_missing_subckt():
    subckts = read_spice(NETLIST_CASES / "missing_unit.spice")
    with pytest.raises(SpiceError, match="no subcircuit gm_unit"):
        flatten(subckts, "gm_row")
    with pytest.raises(SpiceError, match="no subcircuit gm_nothing"):
        subckt(subckts, "gm_nothing")


def test_reader_refuses_port_count_mismatch():
    subckts = read_spice(NETLIST_CASES / "short_instance.spice")
    with pytest.raises(SpiceError, match="5 nets"):
        flatten(subckts, "gm_row")


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spice(tmp_path / "gm_nothing.spice")


def test_multiplier_is_found():
    assert multiplier_lines(NETLIST_CASES / "multiplier.spice") == [4, 9]
