import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams
from ihp_hdl21.primitives.primitives import HV_NMOS, HV_PMOS

# Intended sizes in micrometres, (W, L) per device
SIZES = {
    "qu_hv_inv_1": {"mp": (1.19, 0.45), "mn": (0.74, 0.45)},
}


def hv(device, width, length):
    return device(IhpMosHvParams(w=width * µ, l=length * µ))


@h.module
class qu_hv_inv_1:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Ports(2)

    mp = hv(HV_PMOS, *SIZES["qu_hv_inv_1"]["mp"])(d=Y, g=A, s=VDD, b=VDD)
    mn = hv(HV_NMOS, *SIZES["qu_hv_inv_1"]["mn"])(d=Y, g=A, s=VSS, b=VSS)


CELLS = [qu_hv_inv_1]
