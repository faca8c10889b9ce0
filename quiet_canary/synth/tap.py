from . import row

NAME = "qu_hv_tap"


def draw(rules, t):
    canvas = row.frame(rules, t, NAME, t.tap_width, psd=False)
    endcap = rules["m1_endcap_cont"]

    # SUBSTRATE TIE TO VSS
    canvas.box("activ", t.ptie.x0, t.ptie.y0, t.ptie.x1, t.ptie.y1)
    canvas.box("psd", t.ptie_psd.x0, t.ptie_psd.y0, t.ptie_psd.x1, t.ptie_psd.y1)
    _, _, _, top = row.contacts(rules, canvas, t.ptie, t.tie_contacts)
    canvas.box("metal1", t.ptie.x0, 0, t.ptie.x1, round(top + endcap, 6))

    # NWELL TIE TO VDD, IN A HOLE OF THE PSD
    hole = t.ntie_hole
    canvas.box("psd", 0, t.psd_edge, hole.x0, t.height)
    canvas.box("psd", hole.x1, t.psd_edge, t.tap_width, t.height)
    canvas.box("psd", hole.x0, t.psd_edge, hole.x1, hole.y0)
    canvas.box("psd", hole.x0, hole.y1, hole.x1, t.height)
    canvas.box("activ", t.ntie.x0, t.ntie.y0, t.ntie.x1, t.ntie.y1)
    _, bottom, _, _ = row.contacts(rules, canvas, t.ntie, t.tie_contacts)
    canvas.box("metal1", t.ntie.x0, round(bottom - endcap, 6), t.ntie.x1, t.height)
    return canvas
