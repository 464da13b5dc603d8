from meridian_mac import design, regfile, tapreg

MAC_PORTS = ("INP", "INN", "VCM", "RST", "OUTP", "OUTN")
WDATA_PORTS = tuple(f"WDATA{bit}" for bit in range(design.RF_BITS))
WRITE_PORTS = regfile.PORTS[:2 + design.RF_ADDRESS_BITS] + WDATA_PORTS
READ_PORTS = ("RCLK",) + tuple(f"RADDR{bit}" for bit in range(design.RF_ADDRESS_BITS))
TAPREG_PORTS = ("NSEL", "TLOAD", "PRESETN")
SUPPLIES = ("VDDA", "VDDD", "VSS")
PORTS = MAC_PORTS + WRITE_PORTS + READ_PORTS + TAPREG_PORTS + SUPPLIES

# NETS INSIDE THE TILE
# Each of the MAC's B inputs is a net of its own name, driven by the tapreg output named here.
B_SOURCES = {f"B{bit}": f"B{bit}" for bit in range(design.BITS)}
TRIM_NETS = tuple(f"TRIM{bit}" for bit in range(tapreg.TRIM_BITS))
RDATA_NETS = tuple(f"RDATA{bit}" for bit in range(design.RF_BITS))
LABELLED = tuple(B_SOURCES) + TRIM_NETS  # labelled at the MAC's inputs, for benches


def check():
    if sorted(B_SOURCES.values()) != sorted(B_SOURCES):
        raise ValueError("every tapreg B output must drive exactly one of the MAC's B inputs")
    if len(set(PORTS)) != len(PORTS):
        raise ValueError("a tile port is named twice")
