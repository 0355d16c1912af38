# Unrouted and open nets of a routed block

import sys

import odb


def touching(first, second):
    return (first[0] == second[0]
            and first[1] <= second[3] and second[1] <= first[3]
            and first[2] <= second[4] and second[2] <= first[4])


def box_shape(box, dx=0, dy=0):
    return (box.getTechLayer().getName(),
            box.xMin() + dx, box.yMin() + dy, box.xMax() + dx, box.yMax() + dy)


def wire_nodes(wire):
    nodes = []
    paths = odb.dbWirePathItr()
    paths.begin(wire)
    path = odb.dbWirePath()
    path_shape = odb.dbWirePathShape()
    while paths.getNextPath(path):
        while paths.getNextShape(path_shape):
            shape = path_shape.shape
            if shape.isVia():
                via = shape.getTechVia() or shape.getVia()
                x, y = shape.getViaXY()
                nodes.append([box_shape(box, x, y) for box in via.getBoxes()])
            else:
                nodes.append([(path_shape.layer.getName(), shape.xMin(), shape.yMin(),
                               shape.xMax(), shape.yMax())])
    return nodes


def iterm_node(iterm):
    shapes = []
    pin_shapes = odb.dbITermShapeItr()
    pin_shapes.begin(iterm)
    shape = odb.dbShape()
    while pin_shapes.next(shape):
        if shape.isVia():
            via = shape.getTechVia() or shape.getVia()
            x, y = shape.getViaXY()
            shapes += [box_shape(box, x, y) for box in via.getBoxes()]
        elif shape.getTechLayer() is not None:
            shapes.append((shape.getTechLayer().getName(),
                           shape.xMin(), shape.yMin(), shape.xMax(), shape.yMax()))
    return shapes


def bterm_node(bterm):
    return [box_shape(box) for bpin in bterm.getBPins() for box in bpin.getBoxes()]


def connected(terminals, wires):
    nodes = terminals + wires
    parent = list(range(len(nodes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(nodes)):
        for second in range(first + 1, len(nodes)):
            if root(first) == root(second):
                continue
            if any(touching(a, b) for a in nodes[first] for b in nodes[second]):
                parent[root(first)] = root(second)
    return len({root(index) for index in range(len(terminals))}) == 1


def main(odb_path):
    database = odb.dbDatabase.create()
    odb.read_db(database, odb_path)
    block = database.getChip().getBlock()

    checked = unrouted = opens = 0
    for net in block.getNets():
        if net.isSpecial() or net.getSigType() in ("POWER", "GROUND"):
            continue
        terminals = [iterm_node(iterm) for iterm in net.getITerms()]
        terminals += [bterm_node(bterm) for bterm in net.getBTerms()]
        if len(terminals) < 2:
            continue
        checked += 1

        # A pin without geometry can't be judged, so it counts as open.
        if any(not shapes for shapes in terminals):
            print(f"open net {net.getName()}: a pin has no shapes")
            opens += 1
            continue

        wire = net.getWire()
        if wire is None:
            print(f"unrouted net {net.getName()}")
            unrouted += 1
            continue
        if not connected(terminals, wire_nodes(wire)):
            print(f"open net {net.getName()}")
            opens += 1

    print(f"nets checked: {checked}")
    print(f"unrouted nets: {unrouted}")
    print(f"open nets: {opens}")
    print(f"design routed by OpenROAD's own test: {int(block.designIsRouted(True))}")


if __name__ == "__main__":
    main(sys.argv[1])
