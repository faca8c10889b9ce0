import klayout.db as db

DBU = 0.001


class Canvas:
    """One cell drawn in micrometres on the kit's layers."""

    def __init__(self, rules, name):
        self.rules = rules
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def index(self, layer):
        if layer not in self._index:
            number, datatype = self.rules.layer(layer)
            self._index[layer] = self.layout.layer(number, datatype)
        return self._index[layer]

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.cell.name}: empty {layer} box {x0},{y0} {x1},{y1}")
        self.cell.shapes(self.index(layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index(layer)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index(layer)))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
