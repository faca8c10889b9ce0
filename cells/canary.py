from dff import CLOCK, SIZES, cell, flip_flop, inverter

# SIZING TABLE OF THE H1 BANK
# (W, L) of the weak devices and W of the opposing ones, in micrometres, per grade.
# weak_pmos pulls slave up and weak_nmos pulls slave_n down while a 1 is held. strong_nmos
# leaks slave down and strong_pmos leaks slave_n up against them, at L = 0.45 um.
H1 = {
    1: {"weak_pmos": (0.74, 0.45), "weak_nmos": (0.5, 0.45), "strong_nmos": 0.74, "strong_pmos": 1.19},
    2: {"weak_pmos": (0.3, 0.45), "weak_nmos": (0.3, 0.45), "strong_nmos": 0.74, "strong_pmos": 1.19},
    3: {"weak_pmos": (0.3, 0.46), "weak_nmos": (0.3, 0.46), "strong_nmos": 0.96, "strong_pmos": 1.545},
    4: {"weak_pmos": (0.3, 0.475), "weak_nmos": (0.3, 0.475), "strong_nmos": 1.245, "strong_pmos": 2.0},
    5: {"weak_pmos": (0.3, 0.49), "weak_nmos": (0.3, 0.49), "strong_nmos": 1.615, "strong_pmos": 2.6},
    6: {"weak_pmos": (0.3, 0.51), "weak_nmos": (0.3, 0.51), "strong_nmos": 2.095, "strong_pmos": 3.37},
    7: {"weak_pmos": (0.3, 0.53), "weak_nmos": (0.3, 0.53), "strong_nmos": 2.715, "strong_pmos": 4.37},
    8: {"weak_pmos": (0.3, 0.56), "weak_nmos": (0.3, 0.56), "strong_nmos": 3.52, "strong_pmos": 5.665},
    9: {"weak_pmos": (0.3, 0.6), "weak_nmos": (0.3, 0.6), "strong_nmos": 4.565, "strong_pmos": 7.345},
    10: {"weak_pmos": (0.3, 0.66), "weak_nmos": (0.3, 0.66), "strong_nmos": 5.92, "strong_pmos": 9.52},
}

ROLES = {
    "weak_pmos": ("mp_slave_hold", "mp_slave_clock"),
    "weak_nmos": ("mn_slave_nand", "mn_slave_reset"),
    "strong_nmos": ("mn_slave_clock", "mn_slave_hold"),
    "strong_pmos": ("mp_slave_nand", "mp_slave_reset"),
}
LENGTH = 0.45

# The flip-flop without Q_N
CANARY = [
    *CLOCK,
    *flip_flop("", "D"),
    *inverter("Q", "slave_n", "q"),
]


def sizes(row):
    table = {device: size for device, size in SIZES["qu_hv_dfrbp_1"].items() if not device.endswith("q_n")}
    for role, devices in ROLES.items():
        size = row[role] if isinstance(row[role], tuple) else (row[role], LENGTH)
        table.update({device: size for device in devices})
    return table


BANK = [cell(f"qu_hv_canary_h1_g{grade:02d}", ["D", "CLK", "RESET_N"], ["Q"], CANARY, sizes(row))
        for grade, row in H1.items()]
DRAWN = (1, 5, 10)
CELLS = [module for grade, module in zip(H1, BANK) if grade in DRAWN]
