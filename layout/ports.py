# Port labels of built cells, and clear places to land on them
import sys

import klayout.db as db

METALS = [("m1", 8), ("m2", 10), ("m3", 30), ("m4", 50), ("m5", 67), ("tm1", 126), ("tm2", 134)]
VIAS = [19, 29, 49, 66, 125, 133]
TEXT = 25

# half widths of the largest pads and wires that layout/detector.tcl draws,
# of its via areas by the metal under them, and the clearances kept around
# them, in um by metal
PAD_HALF = {
    "signal": [0.25, 0.25, 0.25, 0.25, 0.41, 0.95, 1.0],
    "power": [0.6, 0.6, 0.6, 0.6, 0.83, 1.95, 2.0],
}
VIA_HALF = {
    "signal": [0.15, 0.15, 0.15, 0.15, 0.31, 0.95],
    "power": [0.525, 0.525, 0.525, 0.525, 0.73, 1.93],
}
CLEARANCE = [0.25, 0.25, 0.25, 0.25, 0.25, 1.7, 2.1]
VIA_CLEARANCE = 0.22


class Cell:
    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        self.top = self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.metals = []
        for name, number in METALS:
            self.metals.append(self.l2n.make_layer(self.layout.layer(number, 0), name))
        for index, metal in enumerate(self.metals):
            self.l2n.connect(metal)
            if index < len(VIAS):
                via = self.l2n.make_layer(self.layout.layer(VIAS[index], 0), f"via{index}")
                self.l2n.connect(via)
                self.l2n.connect(metal, via)
                self.l2n.connect(via, self.metals[index + 1])
        self.l2n.extract_netlist()
        self.flat = [db.Region(self.top.begin_shapes_rec(self.layout.layer(number, 0))).merged()
                     for _, number in METALS]

    def labels(self):
        found = []
        for index, (name, number) in enumerate(METALS):
            text_layer = self.layout.find_layer(number, TEXT)
            if text_layer is None:
                continue
            for shape in self.top.shapes(text_layer).each():
                if shape.is_text():
                    text = shape.text
                    found.append((text.string, index, text.x * self.dbu, text.y * self.dbu))
        return found

    def label(self, port):
        for name, index, x, y in self.labels():
            if name == port:
                return index, x, y
        sys.exit(f"ports.py: {self.top.name} has no label {port}")

    def net_shapes(self, index, x, y):
        point = db.Point(round(x / self.dbu), round(y / self.dbu))
        net = self.l2n.probe_net(self.metals[index], point)
        if net is None:
            sys.exit(f"ports.py: no {METALS[index][0]} under the label at {x} {y} in {self.top.name}")
        return [self.l2n.shapes_of_net(net, metal, True).merged() for metal in self.metals]

    # Nearest centre to the wanted place, on the port's own metal, where a
    # stack up to top and a wire on top towards way (left, right, up, down or
    # none) clear every other net of the cell. A top given as from:top, such
    # as tm1:tm2, lands wholly inside the port's own shapes on from instead
    # (a cap's top plate).
    def land(self, port, want_x, want_y, size, top, way):
        index, x, y = self.label(port)
        names = [name for name, _ in METALS]
        inside = None
        if ":" in top:
            inside, top = top.split(":")
        last = names.index(top)
        own = self.net_shapes(index, x, y)
        # a stack that ends under the label's metal lands on its own net there
        index = min(index, last)
        allowed = own[index].dup()
        if inside is not None:
            index = names.index(inside)
            allowed = own[index].sized(-round(PAD_HALF[size][index] / self.dbu))
        # the landing metal takes only the via area, the metals above a pad
        for layer in range(index, min(last + 1, len(METALS) - 1)):
            others = self.flat[layer] - own[layer]
            if layer == index and last > index and layer < 5:
                grow = round((VIA_HALF[size][layer] + VIA_CLEARANCE) / self.dbu)
            else:
                grow = round((PAD_HALF[size][layer] + CLEARANCE[layer]) / self.dbu)
            allowed -= others.sized(grow)
        if way != "none":
            # every place behind an obstacle, seen from the side it leaves to
            far = round(1e4 / self.dbu)
            others = self.flat[last] - own[last]
            grow = round((PAD_HALF[size][last] + CLEARANCE[last]) / self.dbu)
            for polygon in others.sized(grow).each():
                box = polygon.bbox()
                if way == "left":
                    box = db.Box(box.left, box.bottom, far, box.top)
                elif way == "right":
                    box = db.Box(-far, box.bottom, box.right, box.top)
                elif way == "up":
                    box = db.Box(box.left, -far, box.right, box.top)
                else:
                    box = db.Box(box.left, box.bottom, box.right, far)
                allowed -= db.Region(box)
        want = db.Point(round(want_x / self.dbu), round(want_y / self.dbu))
        best = None
        for piece in allowed.decompose_trapezoids_to_region().each():
            box = piece.bbox()
            step = round(0.005 / self.dbu)
            cx = min(max(want.x, box.left + step), box.right - step)
            cy = min(max(want.y, box.bottom + step), box.top - step)
            candidate = db.Point(cx, cy)
            if not piece.inside(candidate):
                continue
            distance = candidate.distance(want)
            if best is None or distance < best[0]:
                best = (distance, candidate)
        if best is None:
            return None
        snap = round(0.005 / self.dbu)
        point = best[1]
        return (round(point.x / snap) * snap * self.dbu, round(point.y / snap) * snap * self.dbu,
                METALS[index][0])


def tcl_list(items):
    return "{" + " ".join(str(item) for item in items) + "}"


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in ("labels", "land"):
        sys.exit("usage: ports.py labels LAYOUT.gds ... | ports.py land REQUESTS\n"
                 "a request line is LAYOUT.gds PORT X Y signal|power TOP WAY, in the cell's um")
    cells = {}

    def cell(path):
        if path not in cells:
            cells[path] = Cell(path)
        return cells[path]

    if sys.argv[1] == "labels":
        for path in sys.argv[2:]:
            layout = cell(path)
            box = layout.top.dbbox()
            ports = []
            for name, index, x, y in layout.labels():
                ports.append(f"{name} {tcl_list([METALS[index][0], round(x, 3), round(y, 3)])}")
            print(f"{layout.top.name} {{bounds {tcl_list([box.left, box.bottom, box.right, box.top])} "
                  f"ports {{{' '.join(ports)}}}}}")
        return

    with open(sys.argv[2]) as requests:
        for line in requests:
            if not line.strip():
                continue
            path, port, x, y, size, top, way = line.split()
            landing = cell(path).land(port, float(x), float(y), size, top, way)
            print("none" if landing is None else f"{landing[0]:.3f} {landing[1]:.3f} {landing[2]}")


if __name__ == "__main__":
    main()
