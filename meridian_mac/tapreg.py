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

# B DRIVERS
# The slave latch moves q two gates after RCLK when it rises and three when it falls, and qb the other way
# round. Each chain opens with a NAND whose other inputs are tied high, so that its series pull-down holds
# back the early edge. B0, the lightest load, takes a third stage from qb, and B1's slave latch is slowed by
# NAND3 clocked gates, so that all four bits arrive with B3.
B_SOURCE = ("qb", "q", "q", "q")
B_CHAIN = (("nand3", "inv1", "inv4"), ("nand3", "inv2"), ("nand3", "inv4"), ("nand3x2", "inv8"))
B_ENTRY = ("B", "B", "C", "C")  # input of the chain's NAND that the latch drives
B_SLAVE = ("nand2", "nand3", "nand2", "nand2")  # clocked gates of each bit's slave latch


def input_latch(net, name, d, clock, q):
    """A NOR latch transparent while clock is low, like the register file's RADDR latch, so it closes one gate
    after RCLK rises. Its load is one latch, so it has no output buffer."""
    db = net.add("inv1", f"{name}_inv", d, f"{name}_db")
    set_ = net.add("nor2", f"{name}_set", db, clock, f"{name}_s")
    reset = net.add("nor2", f"{name}_reset", d, clock, f"{name}_r")
    net.add("nor2", f"{name}_q", reset, f"{name}_qb", q)
    net.add("nor2", f"{name}_qb", set_, q, f"{name}_qb")


def b_driver(net, bit):
    """The chain from the slave latch to B[bit]; it holds an even number of stages from q, an odd one from qb."""
    previous = f"tap{bit}_{B_SOURCE[bit]}"
    chain = B_CHAIN[bit]
    for stage, kind in enumerate(chain):
        entry = B_ENTRY[bit] if stage == 0 else "A"
        inputs = [previous if pin == entry else "VDD" for pin in KINDS[kind][:-1]]
        output = f"B{bit}" if stage == len(chain) - 1 else f"b{bit}_{stage}"
        previous = net.add(kind, f"bdrive{bit}_{stage}", *inputs, output)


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
        net.latch(f"taps{bit}", f"tap{bit}_m", "RCLK", f"tap{bit}_q", f"tap{bit}_qb", clocked=B_SLAVE[bit])
        b_driver(net, bit)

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
