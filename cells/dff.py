import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams
from ihp_hdl21.primitives.primitives import HV_NMOS, HV_PMOS

# Intended sizes in micrometres, (W, L) per device
SIZES = {
    "qu_hv_dfrbp_1": {
        "mp_clkb": (1.19, 0.45), "mn_clkb": (0.74, 0.45),
        "mp_clkp": (1.19, 0.45), "mn_clkp": (0.74, 0.45),
        "mn_master_pass": (0.74, 0.45), "mp_master_pass": (1.19, 0.45),
        "mp_master_nand": (1.19, 0.45), "mp_master_reset": (1.19, 0.45),
        "mn_master_nand": (0.74, 0.45), "mn_master_reset": (0.74, 0.45),
        "mp_master_hold": (1.19, 0.45), "mp_master_clock": (1.19, 0.45),
        "mn_master_clock": (0.74, 0.45), "mn_master_hold": (0.74, 0.45),
        "mn_slave_pass": (0.74, 0.45), "mp_slave_pass": (1.19, 0.45),
        "mp_slave_nand": (1.19, 0.45), "mp_slave_reset": (1.19, 0.45),
        "mn_slave_nand": (0.74, 0.45), "mn_slave_reset": (0.74, 0.45),
        "mp_slave_hold": (1.19, 0.45), "mp_slave_clock": (1.19, 0.45),
        "mn_slave_clock": (0.74, 0.45), "mn_slave_hold": (0.74, 0.45),
        "mp_q": (1.19, 0.45), "mn_q": (0.74, 0.45),
        "mp_q_n": (1.19, 0.45), "mn_q_n": (0.74, 0.45),
    },
    "qu_hv_rstsync_1": {
        "mp_clkb": (1.19, 0.45), "mn_clkb": (0.74, 0.45),
        "mp_clkp": (1.19, 0.45), "mn_clkp": (0.74, 0.45),
        "mp_master1_pass": (1.19, 0.45),
        "mp_master1_nand": (1.19, 0.45), "mp_master1_reset": (1.19, 0.45),
        "mn_master1_nand": (0.74, 0.45), "mn_master1_reset": (0.74, 0.45),
        "mp_master1_hold": (1.19, 0.45), "mp_master1_clock": (1.19, 0.45),
        "mn_master1_clock": (0.74, 0.45), "mn_master1_hold": (0.74, 0.45),
        "mn_slave1_pass": (0.74, 0.45), "mp_slave1_pass": (1.19, 0.45),
        "mp_slave1_nand": (1.19, 0.45), "mp_slave1_reset": (1.19, 0.45),
        "mn_slave1_nand": (0.74, 0.45), "mn_slave1_reset": (0.74, 0.45),
        "mp_slave1_hold": (1.19, 0.45), "mp_slave1_clock": (1.19, 0.45),
        "mn_slave1_clock": (0.74, 0.45), "mn_slave1_hold": (0.74, 0.45),
        "mp_q1": (1.19, 0.45), "mn_q1": (0.74, 0.45),
        "mn_master2_pass": (0.74, 0.45), "mp_master2_pass": (1.19, 0.45),
        "mp_master2_nand": (1.19, 0.45), "mp_master2_reset": (1.19, 0.45),
        "mn_master2_nand": (0.74, 0.45), "mn_master2_reset": (0.74, 0.45),
        "mp_master2_hold": (1.19, 0.45), "mp_master2_clock": (1.19, 0.45),
        "mn_master2_clock": (0.74, 0.45), "mn_master2_hold": (0.74, 0.45),
        "mn_slave2_pass": (0.74, 0.45), "mp_slave2_pass": (1.19, 0.45),
        "mp_slave2_nand": (1.19, 0.45), "mp_slave2_reset": (1.19, 0.45),
        "mn_slave2_nand": (0.74, 0.45), "mn_slave2_reset": (0.74, 0.45),
        "mp_slave2_hold": (1.19, 0.45), "mp_slave2_clock": (1.19, 0.45),
        "mn_slave2_clock": (0.74, 0.45), "mn_slave2_hold": (0.74, 0.45),
        "mp_q": (1.19, 0.45), "mn_q": (0.74, 0.45),
    },
    "qu_hv_sync2_1": {
        "mp_clkb": (1.19, 0.45), "mn_clkb": (0.74, 0.45),
        "mp_clkp": (1.19, 0.45), "mn_clkp": (0.74, 0.45),
        "mn_master1_pass": (0.74, 0.45), "mp_master1_pass": (1.19, 0.45),
        # the reset pull-up only loads master1_n while the pair resolves
        "mp_master1_nand": (1.19, 0.45), "mp_master1_reset": (0.3, 0.45),
        "mn_master1_nand": (0.74, 0.45), "mn_master1_reset": (0.74, 0.45),
        "mp_master1_hold": (1.19, 0.45), "mp_master1_clock": (1.19, 0.45),
        "mn_master1_clock": (0.74, 0.45), "mn_master1_hold": (0.74, 0.45),
        # narrow, so that slave1 hangs on master1 through a high resistance
        "mn_slave1_pass": (0.3, 0.45), "mp_slave1_pass": (0.3, 0.45),
        "mp_slave1_nand": (1.19, 0.45), "mp_slave1_reset": (1.19, 0.45),
        "mn_slave1_nand": (0.74, 0.45), "mn_slave1_reset": (0.74, 0.45),
        "mp_slave1_hold": (1.19, 0.45), "mp_slave1_clock": (1.19, 0.45),
        "mn_slave1_clock": (0.74, 0.45), "mn_slave1_hold": (0.74, 0.45),
        "mp_q1": (1.19, 0.45), "mn_q1": (0.74, 0.45),
        "mn_master2_pass": (0.74, 0.45), "mp_master2_pass": (1.19, 0.45),
        "mp_master2_nand": (1.19, 0.45), "mp_master2_reset": (1.19, 0.45),
        "mn_master2_nand": (0.74, 0.45), "mn_master2_reset": (0.74, 0.45),
        "mp_master2_hold": (1.19, 0.45), "mp_master2_clock": (1.19, 0.45),
        "mn_master2_clock": (0.74, 0.45), "mn_master2_hold": (0.74, 0.45),
        "mn_slave2_pass": (0.74, 0.45), "mp_slave2_pass": (1.19, 0.45),
        "mp_slave2_nand": (1.19, 0.45), "mp_slave2_reset": (1.19, 0.45),
        "mn_slave2_nand": (0.74, 0.45), "mn_slave2_reset": (0.74, 0.45),
        "mp_slave2_hold": (1.19, 0.45), "mp_slave2_clock": (1.19, 0.45),
        "mn_slave2_clock": (0.74, 0.45), "mn_slave2_hold": (0.74, 0.45),
        "mp_q": (1.19, 0.45), "mn_q": (0.74, 0.45),
    },
}


def hv(device, width, length):
    return device(IhpMosHvParams(w=width * µ, l=length * µ))


# TOPOLOGY
# Each device is (name, drain, gate, source). An mp name is a PMOS with its bulk on VDD,
# an mn name an NMOS with its bulk on VSS.
CLOCK = [
    ("mp_clkb", "clkb", "CLK", "VDD"), ("mn_clkb", "clkb", "CLK", "VSS"),
    ("mp_clkp", "clkp", "clkb", "VDD"), ("mn_clkp", "clkp", "clkb", "VSS"),
]


def inverter(output, gate, name):
    return [(f"mp_{name}", output, gate, "VDD"), (f"mn_{name}", output, gate, "VSS")]


def transmission(node, data, transparent, holding):
    return [(f"mn_{node}_pass", node, transparent, data), (f"mp_{node}_pass", node, holding, data)]


def latch(node, transparent, holding):
    """NAND of node and RESET_N into node_n, and a tristate inverter from node_n back into node."""
    inverse, stack, up, down = f"{node}_n", f"{node}_stack", f"{node}_up", f"{node}_down"
    return [
        (f"mp_{node}_nand", inverse, node, "VDD"),
        (f"mp_{node}_reset", inverse, "RESET_N", "VDD"),
        (f"mn_{node}_nand", inverse, node, stack),
        (f"mn_{node}_reset", stack, "RESET_N", "VSS"),
        (f"mp_{node}_hold", up, inverse, "VDD"),
        (f"mp_{node}_clock", node, transparent, up),
        (f"mn_{node}_clock", node, holding, down),
        (f"mn_{node}_hold", down, inverse, "VSS"),
    ]


def flip_flop(suffix, data):
    master, slave = f"master{suffix}", f"slave{suffix}"
    return [
        *transmission(master, data, "clkb", "clkp"),
        *latch(master, "clkb", "clkp"),
        *transmission(slave, master, "clkp", "clkb"),
        *latch(slave, "clkp", "clkb"),
    ]


DFRBP = [
    *CLOCK,
    *flip_flop("", "D"),
    *inverter("Q", "slave_n", "q"),
    *inverter("Q_N", "slave", "q_n"),
]

# Stage 1 samples a constant 1 through one PMOS in place of its transmission gate
RSTSYNC = [
    *CLOCK,
    ("mp_master1_pass", "master1", "clkp", "VDD"),
    *latch("master1", "clkb", "clkp"),
    *transmission("slave1", "master1", "clkp", "clkb"),
    *latch("slave1", "clkp", "clkb"),
    *inverter("q1", "slave1_n", "q1"),
    *flip_flop("2", "q1"),
    *inverter("Q", "slave2_n", "q"),
]

SYNC2 = [
    *CLOCK,
    *flip_flop("1", "D"),
    *inverter("q1", "slave1_n", "q1"),
    *flip_flop("2", "q1"),
    *inverter("Q", "slave2_n", "q"),
]


# MODULES
def net(module, name):
    return module.get(name) or module.add(h.Signal(name=name))


def cell(name, inputs, outputs, devices, sizes=None):
    module = h.Module(name=name)
    for port in inputs:
        module.add(h.Input(name=port))
    for port in outputs:
        module.add(h.Output(name=port))
    module.add(h.Port(name="VDD"))
    module.add(h.Port(name="VSS"))

    sizes = sizes or SIZES[name]
    if sorted(sizes) != sorted(device for device, *_ in devices):
        raise ValueError(f"{name}: SIZES and the device list name different devices")
    for device, drain, gate, source in devices:
        kind, bulk = (HV_PMOS, "VDD") if device.startswith("mp_") else (HV_NMOS, "VSS")
        terminals = dict(zip("dgsb", (net(module, node) for node in (drain, gate, source, bulk))))
        module.add(hv(kind, *sizes[device])(**terminals), name=device)
    return module


qu_hv_dfrbp_1 = cell("qu_hv_dfrbp_1", ["D", "CLK", "RESET_N"], ["Q", "Q_N"], DFRBP)
qu_hv_rstsync_1 = cell("qu_hv_rstsync_1", ["CLK", "RESET_N"], ["Q"], RSTSYNC)
qu_hv_sync2_1 = cell("qu_hv_sync2_1", ["D", "CLK", "RESET_N"], ["Q"], SYNC2)

CELLS = [qu_hv_dfrbp_1, qu_hv_rstsync_1, qu_hv_sync2_1]
