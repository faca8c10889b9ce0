import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosHvParams
from ihp_hdl21.primitives.primitives import HV_NMOS, HV_PMOS

# Intended sizes in micrometres, (W, L) per device
SIZES = {
    "qu_hv_inv_1": {"mp": (1.19, 0.45), "mn": (0.74, 0.45)},
    "qu_hv_inv_4": {"mp": (4.76, 0.45), "mn": (2.96, 0.45)},
    "qu_hv_buf_2": {"mp_in": (1.19, 0.45), "mn_in": (0.74, 0.45),
                    "mp_out": (2.38, 0.45), "mn_out": (1.48, 0.45)},
}


def hv(device, width, length):
    return device(IhpMosHvParams(w=width * µ, l=length * µ))


def inverter(name):
    """One stage; the synthesiser folds the devices of the wider drives."""
    sizes = SIZES[name]
    module = h.Module(name=name)
    module.A, module.Y = h.Input(), h.Output()
    module.VDD, module.VSS = h.Port(), h.Port()
    module.mp = hv(HV_PMOS, *sizes["mp"])(d=module.Y, g=module.A, s=module.VDD, b=module.VDD)
    module.mn = hv(HV_NMOS, *sizes["mn"])(d=module.Y, g=module.A, s=module.VSS, b=module.VSS)
    return module


@h.module
class qu_hv_buf_2:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Ports(2)
    a_n = h.Signal()

    mp_in = hv(HV_PMOS, *SIZES["qu_hv_buf_2"]["mp_in"])(d=a_n, g=A, s=VDD, b=VDD)
    mn_in = hv(HV_NMOS, *SIZES["qu_hv_buf_2"]["mn_in"])(d=a_n, g=A, s=VSS, b=VSS)
    mp_out = hv(HV_PMOS, *SIZES["qu_hv_buf_2"]["mp_out"])(d=Y, g=a_n, s=VDD, b=VDD)
    mn_out = hv(HV_NMOS, *SIZES["qu_hv_buf_2"]["mn_out"])(d=Y, g=a_n, s=VSS, b=VSS)


CELLS = [inverter("qu_hv_inv_1"), inverter("qu_hv_inv_4"), qu_hv_buf_2]
