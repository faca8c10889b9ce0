import hdl21 as h
from inv import HV_NMOS, HV_PMOS, hv

# Intended sizes in micrometres, (W, L) per device
SIZES = {
    "qu_hv_tiehi": {"mp_y": (1.19, 0.45), "mn_hold": (0.74, 0.45)},
    "qu_hv_tielo": {"mn_y": (0.74, 0.45), "mp_hold": (1.19, 0.45)},
}


# The output device's gate is held by a device that the output itself turns on. Leakage
# of the holding device pulls the internal node to its rail, so the DC solution is unique.
@h.module
class qu_hv_tiehi:
    Y = h.Output()
    VDD, VSS = h.Ports(2)
    hold = h.Signal()

    mp_y = hv(HV_PMOS, *SIZES["qu_hv_tiehi"]["mp_y"])(d=Y, g=hold, s=VDD, b=VDD)
    mn_hold = hv(HV_NMOS, *SIZES["qu_hv_tiehi"]["mn_hold"])(d=hold, g=Y, s=VSS, b=VSS)


@h.module
class qu_hv_tielo:
    Y = h.Output()
    VDD, VSS = h.Ports(2)
    hold = h.Signal()

    mn_y = hv(HV_NMOS, *SIZES["qu_hv_tielo"]["mn_y"])(d=Y, g=hold, s=VSS, b=VSS)
    mp_hold = hv(HV_PMOS, *SIZES["qu_hv_tielo"]["mp_hold"])(d=hold, g=Y, s=VDD, b=VDD)


CELLS = [qu_hv_tiehi, qu_hv_tielo]
