"""laygo2 drawing and GDS export"""

import numpy as np
import klayout.db as kdb
import laygo2.util.transform as transform
from laygo2.object.database import Design
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Instance, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate


class LayoutError(ValueError):
    pass


def nm(value_um):
    """A length in um as whole nm."""
    return int(round(value_um * 1000))


class Drawing:
    """One layout cell: a laygo2 Design plus labels and placed child drawings."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.design = Design(name=name, libname="roic")
        self.children = {}
        self.boxes = []  # (layer, box) of plain rectangles
        self.labels = []
        self.notes = []

    # Shapes
    def rect(self, layer, box):
        x0, y0, x1, y1 = (int(value) for value in box)
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"{self.name}: empty {layer} box {box}")
        if any(value % self.kit.GRID for value in (x0, y0, x1, y1)):
            raise LayoutError(f"{self.name}: {layer} box {box} is off the {self.kit.GRID} nm grid")
        # keep plain rectangles out of the laygo2 database, because a laygo2 Rect costs most of a build
        self.boxes.append((layer, (x0, y0, x1, y1)))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, int(x), int(y)))

    def pin(self, layer, box, name):
        self.rect(layer, box)
        self.labels.append((layer + ".pin", name, *box))
        self.labels.append((layer + ".label", name, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2))

    def place(self, child, x, y, orientation="R0"):
        """Place another Drawing as a laygo2 Instance."""
        self.children[child.name] = child
        instance = Instance(xy=np.array([int(x), int(y)]), libname="roic", cellname=child.name,
                            transform=orientation, unit_size=np.array([0, 0]))
        self.design.append(instance)
        return instance

    def shapes(self, layer=None):
        """Boxes of this cell's own rectangles, as tuples."""
        found = [box for name, box in self.boxes if layer is None or name == layer]
        for element in self.design.rects.values():
            if layer is None or element.layer[0] == layer:
                found.append(_box(element))
        for element in self.design.virtual_instances.values():
            for native in element.native_elements.values():
                if layer is None or native.layer[0] == layer:
                    found.append(_placed_box(native, element.xy, element.transform))
        return found

    def bbox(self, layers=None):
        boxes = [box for layer in (layers or [None]) for box in self.shapes(layer)]
        for element in self.design.instances.values():
            child = self.children[element.cellname]
            x0, y0, x1, y1 = child.placed_bbox(layers)
            corners = np.dot(np.array([[x0, y0], [x1, y1]]), transform.Mt(element.transform).T) + element.xy
            boxes.append((*corners.min(axis=0), *corners.max(axis=0)))
        if not boxes:
            raise LayoutError(f"{self.name} holds no shapes")
        boxes = np.array(boxes)
        return (int(boxes[:, 0].min()), int(boxes[:, 1].min()), int(boxes[:, 2].max()), int(boxes[:, 3].max()))

    def placed_bbox(self, layers=None):
        """bbox of a drawing that is placed in another, worked out once, as a placed drawing is complete."""
        key = tuple(layers or ())
        found = self.__dict__.setdefault("_placed_boxes", {})
        if key not in found:
            found[key] = self.bbox(layers)
        return found[key]

    # Export
    def to_klayout(self, layout, made=None):
        made = {} if made is None else made
        if self.name in made:
            return made[self.name]
        cell = layout.create_cell(self.name)
        made[self.name] = cell
        for layer, box in self.boxes:
            cell.shapes(self._layer(layout, layer)).insert(kdb.Box(*box))
        for element in self.design.rects.values():
            cell.shapes(self._layer(layout, element.layer[0])).insert(kdb.Box(*_box(element)))
        for element in self.design.virtual_instances.values():
            for native in element.native_elements.values():
                box = _placed_box(native, element.xy, element.transform)
                cell.shapes(self._layer(layout, native.layer[0])).insert(kdb.Box(*box))
        for layer, text, *where in self.labels:
            if len(where) == 4:
                cell.shapes(self._layer(layout, layer)).insert(kdb.Box(*where))
            else:
                cell.shapes(self._layer(layout, layer)).insert(kdb.Text(text, kdb.Trans(*where)))
        for element in self.design.instances.values():
            child = self.children[element.cellname].to_klayout(layout, made)
            rotation, mirror = _ORIENTATIONS[element.transform]
            placement = kdb.Trans(rotation, mirror, int(element.xy[0]), int(element.xy[1]))
            cell.insert(kdb.CellInstArray(child.cell_index(), placement))
        return cell

    def _layer(self, layout, name):
        kit = self.kit
        if name == "unit":
            number = kit.UNIT_TEXT
        elif name.endswith(".pin"):
            number = kit.PINS[name[:-4]]
        elif name.endswith(".label"):
            number = kit.LABELS[name[:-6]]
        else:
            number = kit.LAYERS[name]
        return layout.layer(*number)

    def write_gds(self, path):
        layout = kdb.Layout()
        layout.dbu = self.kit.DBU
        top = self.to_klayout(layout)
        layout.write(str(path))
        return top


# klayout rotation in quarter turns and mirror flag for each laygo2 orientation
_ORIENTATIONS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
                 "MX": (0, True), "MY": (2, True)}


def _box(rect):
    xy = np.sort(rect.xy, axis=0)
    return (int(xy[0, 0] - rect.hextension), int(xy[0, 1] - rect.vextension),
            int(xy[1, 0] + rect.hextension), int(xy[1, 1] + rect.vextension))


def _placed_box(rect, offset, orientation):
    x0, y0, x1, y1 = _box(rect)
    corners = np.dot(np.array([[x0, y0], [x1, y1]]), transform.Mt(orientation).T) + offset
    return (int(corners[:, 0].min()), int(corners[:, 1].min()), int(corners[:, 0].max()), int(corners[:, 1].max()))


def shapes_template(name, make):
    """A laygo2 UserDefinedTemplate whose instance holds the boxes that make(params) returns."""

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        boxes = make(params)
        elements = {f"{layer}_{index}": Rect(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "drawing"])
                    for index, (layer, box) in enumerate(boxes)}
        outline = _outline(boxes)
        return VirtualInstance(name=name, libname="roic", cellname=template_name, xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch,
                               unit_size=[outline[2] - outline[0], outline[3] - outline[1]],
                               pins={}, transform=transform, params=params)

    def bbox(params):
        outline = _outline(make(params))
        return np.array([[outline[0], outline[1]], [outline[2], outline[3]]])

    template_name = name
    return UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params: {}, generate_func=generate, name=name)


def _outline(boxes):
    array = np.array([box for _layer, box in boxes])
    return (array[:, 0].min(), array[:, 1].min(), array[:, 2].max(), array[:, 3].max())


def place_template(drawing, template, params, grid, mn, name=None, orientation="R0"):
    """Generate a template instance and place it on a laygo2 placement grid at index mn."""
    instance = template.generate(name=name, params=params, transform=orientation)
    return drawing.design.place(instance, grid, mn)


def placement_grid(name, xs, ys):
    """A laygo2 PlacementGrid over explicit positions."""
    xs, ys = sorted(set(int(x) for x in xs)), sorted(set(int(y) for y in ys))
    return PlacementGrid(name=name, vgrid=OneDimGrid(name=name + "_x", scope=[0, max(xs) + 1], elements=xs),
                         hgrid=OneDimGrid(name=name + "_y", scope=[0, max(ys) + 1], elements=ys))


def routing_grid(name, xs, ys, vertical, horizontal, vwidth, hwidth, vextension, hextension, via):
    """A laygo2 RoutingGrid over explicit track positions, one via template at every crossing."""
    xs, ys = sorted(set(int(x) for x in xs)), sorted(set(int(y) for y in ys))
    xspan = max(xs) + 1
    yspan = max(ys) + 1
    vgrid = OneDimGrid(name=name + "_x", scope=[0, xspan], elements=xs)
    hgrid = OneDimGrid(name=name + "_y", scope=[0, yspan], elements=ys)
    return RoutingGrid(
        name=name, vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping([vwidth]), hwidth=CircularMapping([hwidth]),
        vextension=CircularMapping([vextension]), hextension=CircularMapping([hextension]),
        vlayer=CircularMapping([[vertical, "drawing"]], dtype=object),
        hlayer=CircularMapping([[horizontal, "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([[vertical, "pin"]], dtype=object),
        pin_hlayer=CircularMapping([[horizontal, "pin"]], dtype=object),
        viamap=CircularMappingArray(np.array([[via]], dtype=object), dtype=object),
        primary_grid="horizontal")
