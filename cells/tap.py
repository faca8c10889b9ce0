import hdl21 as h


@h.module
class qu_hv_tap:
    """Well and substrate ties. The ties are wires in LVS, so the schematic holds no device."""

    VDD, VSS = h.Ports(2)


CELLS = [qu_hv_tap]
