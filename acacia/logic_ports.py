# ----------------------------------------------------------------------------
# logic_ports.py    subcircuit port order of the synthesised logic
# ----------------------------------------------------------------------------

# (name, width) in the order of the RTL headers. A bus is expanded from bit 0
# up, and vdd and vss follow the last signal.
PORTS = {
    "acacia_bist": [
        ("clk", 1), ("rst_n", 1), ("ready", 1), ("test", 1),
        ("a", 4), ("din", 16), ("we", 1), ("pre_n", 1), ("wl_en", 1), ("sae", 1),
        ("dout", 16), ("done", 1), ("pass", 1),
    ],
    "acacia_pin_mux": [
        ("test", 1),
        ("a_pin", 4), ("din_pin", 16), ("we_pin", 1), ("pre_n_pin", 1),
        ("wl_en_pin", 1), ("sae_pin", 1),
        ("a_bist", 4), ("din_bist", 16), ("we_bist", 1), ("pre_n_bist", 1),
        ("wl_en_bist", 1), ("sae_bist", 1),
        ("a", 4), ("din", 16), ("we", 1), ("pre_n", 1), ("wl_en", 1), ("sae", 1),
    ],
}

SUPPLIES = ["vdd", "vss"]


def bit_name(name, index, width):
    """SPICE name of one port bit, a3 for a[3], in the macro's own style."""
    return f"{name}{index}" if width > 1 else name


def spice_ports(module):
    names = []
    for name, width in PORTS[module]:
        names += [bit_name(name, index, width) for index in range(width)]
    return names + SUPPLIES
