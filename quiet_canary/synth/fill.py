from . import row

SITES = (1, 2, 4)


def name(sites):
    return f"qu_hv_fill_{sites}"


def draw(rules, t, sites):
    if isinstance(sites, bool) or sites not in SITES:
        raise ValueError(f"no filler of {sites!r} sites; the library has {', '.join(map(str, SITES))}")
    return row.frame(rules, t, name(sites), round(sites * t.site_width, 6))
