import hdl21 as h

SITES = (1, 2, 4)


def filler(sites):
    """Rails, wells and markers only, so the schematic holds no device."""
    module = h.Module(name=f"qu_hv_fill_{sites}")
    module.VDD, module.VSS = h.Port(), h.Port()
    return module


CELLS = [filler(sites) for sites in SITES]
