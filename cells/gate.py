import hdl21 as h
from inv import HV_NMOS, HV_PMOS, hv

# Intended sizes in micrometres, (W, L) per device
SIZES = {
    "qu_hv_nand2_1": {"mp_a": (1.23, 0.45), "mp_b": (1.23, 0.45), "mn_a": (1.2, 0.45), "mn_b": (1.2, 0.45)},
    "qu_hv_nor2_1": {"mp_a": (2.1, 0.45), "mp_b": (2.1, 0.45), "mn_a": (0.8, 0.45), "mn_b": (0.8, 0.45)},
}


@h.module
class qu_hv_nand2_1:
    A, B = h.Inputs(2)
    Y = h.Output()
    VDD, VSS = h.Ports(2)
    stack = h.Signal()

    mp_a = hv(HV_PMOS, *SIZES["qu_hv_nand2_1"]["mp_a"])(d=Y, g=A, s=VDD, b=VDD)
    mp_b = hv(HV_PMOS, *SIZES["qu_hv_nand2_1"]["mp_b"])(d=Y, g=B, s=VDD, b=VDD)
    mn_a = hv(HV_NMOS, *SIZES["qu_hv_nand2_1"]["mn_a"])(d=Y, g=A, s=stack, b=VSS)
    mn_b = hv(HV_NMOS, *SIZES["qu_hv_nand2_1"]["mn_b"])(d=stack, g=B, s=VSS, b=VSS)


@h.module
class qu_hv_nor2_1:
    A, B = h.Inputs(2)
    Y = h.Output()
    VDD, VSS = h.Ports(2)
    stack = h.Signal()

    mp_a = hv(HV_PMOS, *SIZES["qu_hv_nor2_1"]["mp_a"])(d=Y, g=A, s=stack, b=VDD)
    mp_b = hv(HV_PMOS, *SIZES["qu_hv_nor2_1"]["mp_b"])(d=stack, g=B, s=VDD, b=VDD)
    mn_a = hv(HV_NMOS, *SIZES["qu_hv_nor2_1"]["mn_a"])(d=Y, g=A, s=VSS, b=VSS)
    mn_b = hv(HV_NMOS, *SIZES["qu_hv_nor2_1"]["mn_b"])(d=Y, g=B, s=VSS, b=VSS)


CELLS = [qu_hv_nand2_1, qu_hv_nor2_1]
