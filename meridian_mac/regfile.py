from dataclasses import dataclass, field

from meridian_mac import design

# GATE KINDS
# Pins of each kind, inputs first and the output last. VDD and VSS are implied.
KINDS = {
    "inv1": ("A", "Y"),
    "inv2": ("A", "Y"),
    "inv4": ("A", "Y"),
    "inv8": ("A", "Y"),
    "nand2": ("A", "B", "Y"),
    "nand3": ("A", "B", "C", "Y"),
    "nand2x2": ("A", "B", "Y"),
    "nand3x2": ("A", "B", "C", "Y"),
    "nor2": ("A", "B", "Y"),
    "nor3": ("A", "B", "C", "Y"),
    "precharge": ("G", "D"),  # PMOS from VDD to D
    "keeper": ("G", "D"),  # long PMOS from VDD to D
}

FINGERS = {"inv1": 1, "inv2": 2, "inv4": 4, "inv8": 8, "nand2": 1, "nand3": 1, "nand2x2": 2, "nand3x2": 2,
           "nor2": 1, "nor3": 1}

PORTS = (
    ("WCLK", "WE")
    + tuple(f"WADDR{bit}" for bit in range(design.RF_ADDRESS_BITS))
    + tuple(f"WDATA{bit}" for bit in range(design.RF_BITS))
    + ("RCLK",)
    + tuple(f"RADDR{bit}" for bit in range(design.RF_ADDRESS_BITS))
    + tuple(f"RDATA{bit}" for bit in range(design.RF_BITS))
    + ("VDD", "VSS")
)

REPLICA_ROW = design.RF_WORDS  # the row above the words, holding the active replica cell alone


@dataclass(frozen=True)
class Gate:
    kind: str
    name: str
    pins: dict = field(hash=False)

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"{self.name}: no gate kind {self.kind}")
        if set(self.pins) != set(KINDS[self.kind]):
            raise ValueError(f"{self.name}: pins {sorted(self.pins)} do not match {self.kind} {KINDS[self.kind]}")

    @property
    def output(self):
        return self.pins[KINDS[self.kind][-1]]


class Netlist:
    """Gates in the order they are placed, with a name and an output net each."""

    def __init__(self):
        self.gates = []

    def add(self, kind, name, *nets):
        gate = Gate(kind, name, dict(zip(KINDS[kind], nets, strict=True)))
        self.gates.append(gate)
        return gate.output

    def latch(self, name, d, enable, q, qb, clocked="nand2"):
        """A latch of four NAND gates and an inverter, transparent while enable is high. clocked is the kind of
        the set and reset gates; the middle inputs of a wider NAND are tied high, which delays both edges of q."""
        ties = ("VDD",) * (len(KINDS[clocked]) - 3)
        db = self.add("inv1", f"{name}_inv", d, f"{name}_db")
        set_n = self.add(clocked, f"{name}_set", d, *ties, enable, f"{name}_s")
        reset_n = self.add(clocked, f"{name}_reset", db, *ties, enable, f"{name}_r")
        self.add("nand2", f"{name}_q", set_n, qb, q)
        self.add("nand2", f"{name}_qb", reset_n, q, qb)

    def input_latch(self, name, d, clocks, q, qb):
        """A latch of NOR gates, transparent while every clock is low. The port clock goes straight into its
        first gates, so it closes one gate after the clock rises and the inputs may change just after the
        edge."""
        kind = {1: "nor2", 2: "nor3"}[len(clocks)]
        db = self.add("inv1", f"{name}_inv", d, f"{name}_db")
        set_ = self.add(kind, f"{name}_set", db, *clocks, f"{name}_s")
        reset = self.add(kind, f"{name}_reset", d, *clocks, f"{name}_r")
        inner_q = self.add("nor2", f"{name}_q", reset, f"{name}_qbi", f"{name}_qi")
        inner_qb = self.add("nor2", f"{name}_qb", set_, inner_q, f"{name}_qbi")

        # the NOR pull-ups are slow, so buffers carry the outputs to their loads
        self.add("inv2", f"{name}_out", inner_qb, q)
        if qb is not None:
            self.add("inv2", f"{name}_outb", inner_q, qb)


def address(bits, value, true, complement):
    return [f"{true}{bit}" if value >> (bit - bits[0]) & 1 else f"{complement}{bit}" for bit in reversed(bits)]


# READ PORT
def read_clocks(net):
    net.add("inv2", "rclk_buf0", "RCLK", "rclk1")
    net.add("inv8", "rclk_buf1", "rclk1", "rclkd")

    # precharge starts only after the output latches have closed
    previous = "RCLK"
    for stage in range(3):
        previous = net.add("inv1", f"pc_buf{stage}", previous, f"pc{stage}")
    net.add("inv4", "pc_drive", previous, "pcb")

    # replica wordline, delayed by stages that all clear as soon as RCLK falls
    net.add("nand3x2", "rep_pre_n", "rclkd", "VDD", "VDD", "rep_pre_b")
    previous = net.add("inv4", "rep_pre", "rep_pre_b", "rep_pre")
    for stage in range(design.REPLICA_DELAY_STAGES):
        net.add("nand2", f"rep_delay{stage}_n", previous, "RCLK", f"rep_delay{stage}_b")
        previous = net.add("inv1", f"rep_delay{stage}", f"rep_delay{stage}_b", f"rep_delay{stage}")
    return previous


def port_address(net, port, clocks, predecode_clock):
    """Input latches and the two 2-to-4 predecoders of one port's address, the low pair gated by a clock."""
    for bit in range(design.RF_ADDRESS_BITS):
        net.input_latch(f"{port}addr{bit}", f"{port.upper()}ADDR{bit}", clocks, f"{port}a{bit}", f"{port}ab{bit}")
    for value in range(4):
        low = address((0, 1), value, f"{port}a", f"{port}ab")
        net.add("nand3x2", f"{port}pre0_{value}_n", *low, predecode_clock, f"{port}pre0_{value}_b")
        net.add("inv4", f"{port}pre0_{value}", f"{port}pre0_{value}_b", f"{port}pre0_{value}")
        high = address((2, 3), value, f"{port}a", f"{port}ab")
        net.add("nand2", f"{port}pre1_{value}_n", *high, f"{port}pre1_{value}_b")
        net.add("inv4", f"{port}pre1_{value}", f"{port}pre1_{value}_b", f"{port}pre1_{value}")


def read_columns(net):
    for bit in list(range(design.RF_BITS)) + ["r"]:
        rbl, sense = f"rbl{bit}", f"sense{bit}"
        net.add("precharge", f"precharge{bit}", "pcb", rbl)
        net.add("keeper", f"keeper{bit}", sense, rbl)
        # a NAND2 with its inputs joined trips high, so the sense fires early in the discharge
        net.add("nand2", f"sense{bit}", rbl, rbl, sense)
    net.add("nand2x2", "enable_n", "senser", "RCLK", "enb")
    net.add("inv8", "enable", "enb", "en")
    for bit in range(design.RF_BITS):
        net.latch(f"rdata{bit}", f"sense{bit}", "en", f"rdq{bit}", f"RDATA{bit}")


# WRITE PORT
def write_clocks(net):
    net.add("inv4", "wclk_buf0", "WCLK", "wclk1")
    net.add("inv2", "wclk_buf1", "wclk1", "wclkd")
    net.input_latch("we", "WE", ("WCLK", "wbusy"), "wel", None)

    # the write pulse ends a fixed delay after WCLK rises, so the wordline is off well before WCLK
    # falls and the input latches can open at once; each stage clears as soon as WCLK falls
    previous = "wclkd"
    for stage in range(design.WRITE_PULSE_STAGES):
        end = net.add("nand2", f"wpulse{stage}_n", previous, "wclkd", f"wpulse{stage}_b")
        if stage < design.WRITE_PULSE_STAGES - 1:
            previous = net.add("inv1", f"wpulse{stage}", end, f"wpulse{stage}")
    net.add("nand3", "wgate_n", "wclkd", "wel", end, "wgate_b")
    net.add("inv4", "wgate", "wgate_b", "wclke")

    # replica of the write wordline; the input latches open again only after it has fallen
    net.add("nand3x2", "wrep_pre_n", "wclke", "VDD", "VDD", "wrep_pre_b")
    net.add("inv4", "wrep_pre", "wrep_pre_b", "wrep_pre")
    net.add("nand2", "wrep_row_n", "wrep_pre", "VDD", "wrep_row_b")
    net.add("inv2", "wrep_row", "wrep_row_b", "wrep")
    net.add("inv1", "wrep_delay", "wrep", "wrep_b")
    net.add("inv4", "wbusy", "wrep_b", "wbusy")


def write_columns(net):
    for bit in range(design.RF_BITS):
        net.input_latch(f"wdata{bit}", f"WDATA{bit}", ("WCLK", "wbusy"), f"wd{bit}", f"wdb{bit}")
        net.add("inv2", f"wbl{bit}", f"wdb{bit}", f"wbl{bit}")
        net.add("inv2", f"wblb{bit}", f"wd{bit}", f"wblb{bit}")


def periphery():
    """Every gate outside the array and its row drivers."""
    net = Netlist()
    replica_in = read_clocks(net)
    port_address(net, "r", ("RCLK",), "rclkd")
    read_columns(net)
    write_clocks(net)
    port_address(net, "w", ("WCLK", "wbusy"), "wclke")
    write_columns(net)
    return net.gates, replica_in


def row_drivers():
    """The gates of each row, left to right: write NAND2 and driver, then read NAND2 and driver."""
    rows = []
    for row in range(design.RF_WORDS):
        net = Netlist()
        net.add("nand2", f"wrow{row}_n", f"wpre0_{row % 4}", f"wpre1_{row // 4}", f"wrow{row}_b")
        net.add("inv2", f"wrow{row}", f"wrow{row}_b", f"wwl{row}")
        net.add("nand2", f"rrow{row}_n", f"rpre0_{row % 4}", f"rpre1_{row // 4}", f"rrow{row}_b")
        net.add("inv2", f"rrow{row}", f"rrow{row}_b", f"rwl{row}")
        rows.append(net.gates)
    _, replica_in = periphery()
    net = Netlist()
    net.add("nand2", "rrep_n", replica_in, "VDD", "rrep_b")
    net.add("inv2", "rrep", "rrep_b", "rwlr")
    rows.append(net.gates)
    return rows


def all_gates():
    gates, _ = periphery()
    return gates + [gate for row in row_drivers() for gate in row]


def check():
    names = [gate.name for gate in all_gates()]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"gate names used twice: {', '.join(repeated)}")
    driven = {}
    for gate in all_gates():
        if gate.kind in ("precharge", "keeper"):
            continue
        if gate.output in driven or gate.output in PORTS and not gate.output.startswith("RDATA"):
            raise ValueError(f"net {gate.output} driven by {gate.name} and {driven.get(gate.output, 'a port')}")
        driven[gate.output] = gate.name
    read = {net for gate in all_gates() for pin, net in gate.pins.items() if pin != KINDS[gate.kind][-1]}
    array = {f"{line}{row}" for row in range(design.RF_WORDS) for line in ("wwl", "rwl")} | {"rwlr"}
    array |= {f"{line}{bit}" for bit in range(design.RF_BITS) for line in ("wbl", "wblb")}
    undriven = sorted(read - set(driven) - set(PORTS) - {f"rbl{bit}" for bit in list(range(design.RF_BITS)) + ["r"]})
    if undriven:
        raise ValueError(f"nets read but never driven: {', '.join(undriven)}")
    unread = sorted(set(driven) - read - array - {f"RDATA{bit}" for bit in range(design.RF_BITS)})
    if unread:
        raise ValueError(f"nets driven but never read: {', '.join(unread)}")
