from meridian_mac.regfile import KINDS, Netlist

TAP_BITS = 4
TRIM_BITS = 3
DATA_BITS = 2 * TAP_BITS

PORTS = (
    tuple(f"RDATA{bit}" for bit in range(DATA_BITS))
    + ("RCLK", "NSEL", "TLOAD", "PRESETN")
    + tuple(f"B{bit}" for bit in range(TAP_BITS))
    + tuple(f"TRIM{bit}" for bit in range(TRIM_BITS))
    + ("VDD", "VSS")
)
INPUTS = PORTS[:DATA_BITS + 4]
OUTPUTS = PORTS[DATA_BITS + 4:-2]

# B[q] drives 2^q switch slices, so each driver grows with its load
B_PRE_DRIVER = ("inv1", "inv1", "inv2", "inv2")
B_DRIVER = ("inv1", "inv2", "inv4", "inv8")


def input_latch(net, name, d, clock, q):
    """A NOR latch transparent while clock is low, like the register file's RADDR latch, so it closes one gate
    after RCLK rises. Its load is one latch, so it has no output buffer."""
    db = net.add("inv1", f"{name}_inv", d, f"{name}_db")
    set_ = net.add("nor2", f"{name}_set", db, clock, f"{name}_s")
    reset = net.add("nor2", f"{name}_reset", d, clock, f"{name}_r")
    net.add("nor2", f"{name}_q", reset, f"{name}_qb", q)
    net.add("nor2", f"{name}_qb", set_, q, f"{name}_qb")


def preset_latch(net, name, d, enable, q, qb):
    """A latch transparent while enable is high, with q held high while PRESETN is low."""
    db = net.add("inv1", f"{name}_inv", d, f"{name}_db")
    set_n = net.add("nand2", f"{name}_set", d, enable, f"{name}_s")
    reset_n = net.add("nand2", f"{name}_reset", db, enable, f"{name}_r")
    net.add("nand3", f"{name}_q", set_n, qb, "PRESETN", q)
    net.add("nand2", f"{name}_qb", reset_n, q, qb)


def gates():
    net = Netlist()

    # CLOCK
    # Every master latch is open while RCLK is low and every slave while it is high. The slaves take RCLK
    # itself and the masters its complement, so at the falling edge a slave has closed before its master opens.
    net.add("inv4", "clock", "RCLK", "ckb")

    # NSEL AND TLOAD
    # Taken with RADDR at edge n and held until edge n + 1, where the word of that read is loaded.
    for name, port in (("nsel", "NSEL"), ("tload", "TLOAD")):
        input_latch(net, f"{name}m", port, "RCLK", f"{name}_m")
        net.latch(f"{name}s", f"{name}_m", "RCLK", f"{name}_q", f"{name}_qb")

    # TAP REGISTER
    for bit in range(TAP_BITS):
        low = net.add("nand2", f"mux{bit}_low", f"RDATA{bit}", "nsel_qb", f"mux{bit}_l")
        high = net.add("nand2", f"mux{bit}_high", f"RDATA{bit + TAP_BITS}", "nsel_q", f"mux{bit}_h")
        net.add("nand2", f"mux{bit}", low, high, f"tap{bit}_d")
        net.latch(f"tapm{bit}", f"tap{bit}_d", "ckb", f"tap{bit}_m", f"tap{bit}_mb")
        net.latch(f"taps{bit}", f"tap{bit}_m", "RCLK", f"tap{bit}_q", f"tap{bit}_qb")
        net.add(B_PRE_DRIVER[bit], f"bpre{bit}", f"tap{bit}_q", f"b{bit}_n")
        net.add(B_DRIVER[bit], f"bdrive{bit}", f"b{bit}_n", f"B{bit}")

    # TRIM REGISTER
    # Loads RDATA[2:0] when TLOAD was taken high and keeps its value otherwise.
    for bit in range(TRIM_BITS):
        new = net.add("nand2", f"tmux{bit}_new", f"RDATA{bit}", "tload_q", f"tmux{bit}_n")
        keep = net.add("nand2", f"tmux{bit}_keep", f"trim{bit}_q", "tload_qb", f"tmux{bit}_k")
        net.add("nand2", f"tmux{bit}", new, keep, f"trim{bit}_d")
        preset_latch(net, f"trimm{bit}", f"trim{bit}_d", "ckb", f"trim{bit}_m", f"trim{bit}_mb")
        preset_latch(net, f"trims{bit}", f"trim{bit}_m", "RCLK", f"trim{bit}_q", f"trim{bit}_qb")
        net.add("inv2", f"tdrive{bit}", f"trim{bit}_qb", f"TRIM{bit}")
    return net.gates


def check(gate_list=None):
    gate_list = gates() if gate_list is None else gate_list
    names = [gate.name for gate in gate_list]
    if repeated := sorted({name for name in names if names.count(name) > 1}):
        raise ValueError(f"gate names used twice: {', '.join(repeated)}")
    driven = {}
    for gate in gate_list:
        if gate.output in driven or gate.output in INPUTS + ("VDD", "VSS"):
            raise ValueError(f"net {gate.output} driven by {gate.name} and {driven.get(gate.output, 'a port')}")
        driven[gate.output] = gate.name
    read = {net for gate in gate_list for pin, net in gate.pins.items() if pin != KINDS[gate.kind][-1]}
    if undriven := sorted(read - set(driven) - set(INPUTS) - {"VDD", "VSS"}):
        raise ValueError(f"nets read but never driven: {', '.join(undriven)}")
    if unread := sorted(set(driven) - read - set(OUTPUTS)):
        raise ValueError(f"nets driven but never read: {', '.join(unread)}")
    if missing := sorted(set(OUTPUTS) - set(driven)):
        raise ValueError(f"outputs never driven: {', '.join(missing)}")
