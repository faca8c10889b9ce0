from .draw import Canvas


def frame(rules, t, name, width, psd=True):
    """Rails, wells, implant, markers and outline shared by every row cell."""
    canvas = Canvas(rules, name)
    height, half = t.height, t.rail_width / 2

    # RAILS
    for net, y in (("VSS", 0.0), ("VDD", height)):
        canvas.box("metal1", 0, y - half, width, y + half)
        canvas.box("metal1_pin", 0, y - half, width, y + half)
        canvas.label("metal1_text", net, width / 2, y)

    # WELL, IMPLANT AND MARKERS
    canvas.box("nwell", 0, t.nwell_edge, width, height + t.nwell_overhang)
    if psd:
        canvas.box("psd", 0, t.psd_edge, width, height)
    canvas.box("thickgateox", 0, 0, width, height)
    canvas.box("digibnd", 0, 0, width, height)
    canvas.box("boundary", 0, 0, width, height)
    return canvas


def contacts(rules, canvas, box, count):
    """A row of contacts centred in an active box; returns their extent."""
    size, space = rules["cont_size"], rules["cont_space"]
    span = count * size + (count - 1) * space
    x = rules.down(box.x0 + (box.width - span) / 2)
    y = rules.down(box.y0 + (box.height - size) / 2)
    for index in range(count):
        left = round(x + index * (size + space), 6)
        canvas.box("cont", left, y, round(left + size, 6), round(y + size, 6))
    return x, y, round(x + span, 6), round(y + size, 6)
