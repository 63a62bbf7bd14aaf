"""Block fill for the routed logic"""
import sys

import klayout.db as db

# Fill rules and density limits from the SG13G2 Layout Rules (Rev. 0.4), sections 5.6, 5.9,
# 5.16 to 5.18, 5.22 and 5.25, in um
ACTIV_SPACE = 0.42
ACTIV_TO_ACTIV = 0.42
ACTIV_TO_CONT_POLY = 1.10
ACTIV_TO_NWELL = 1.00
ACTIV_TO_TRANS = 1.00
ACTIV_TO_PWELL_BLOCK = 1.50
POLY_SPACE = 0.80
POLY_TO_DRAWN = 1.10
POLY_END_CAP = 0.18
METAL_SPACE = 0.42
METAL_TO_METAL = 0.42
METAL_TO_TRANS = 1.00

DENSITY_LIMITS = {
    "Activ": (0.35, 0.55),
    "GatPoly": (0.15, None),
    "Metal1": (0.35, 0.60),
    "Metal2": (0.35, 0.60),
    "Metal3": (0.35, 0.60),
    "Metal4": (0.35, 0.60),
    "Metal5": (0.35, 0.60),
    "TopMetal1": (0.25, 0.70),
    "TopMetal2": (0.25, 0.70),
}

# The window rules are met with the global ones only while the block fits one window
WINDOW = 800.0

# Aim at the middle of each range. GatPoly has only a floor and follows the Activ fill, and the
# flow's TopMetal fill is kept as it is.
ACTIV_TARGET = 0.45
METAL_TARGET = 0.475

# Keep the flow's own 1 um from drawn metal where the target allows, for less coupling
METAL_CLEARANCES = (1.00, METAL_TO_METAL)

# Each Activ square carries one GatPoly stripe across it with the end caps of GFil.j. The stripe
# keeps 0.4 um from the square's edges, so stripes of squares one Activ space apart stay the
# poly space apart.
STRIPE_WIDTH = 1.00
STRIPE_EDGE = 0.40
ACTIV_SIDES = (2.0, 2.6, 3.2, 3.8, 4.4)
METAL_SIDES = (1.6, 2.0, 2.6, 3.2, 4.0, 4.8)
METAL_SPACES = (METAL_SPACE, 2 * METAL_SPACE, 3 * METAL_SPACE)
ACTIV_LEFTOVER_SIDE = 1.20
METAL_LEFTOVERS = ((2.0, 2.0), (1.0, 4.8), (4.8, 1.0), (1.0, 2.0), (2.0, 1.0), (1.0, 1.0))

LAYERS = {
    "Activ": (1, 0),
    "Activ_mask": (1, 20),
    "Activ_filler": (1, 22),
    "Activ_nofill": (1, 23),
    "GatPoly": (5, 0),
    "GatPoly_filler": (5, 22),
    "GatPoly_nofill": (5, 23),
    "Cont": (6, 0),
    "nSD_block": (7, 21),
    "pSD": (14, 0),
    "TRANS": (26, 0),
    "SalBlock": (28, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "PWell_block": (46, 21),
    "NoMetFiller": (160, 0),
    "prBoundary": (189, 0),
}
FILL_SPACE = {"Activ": ACTIV_SPACE, "GatPoly": POLY_SPACE, "metal": METAL_SPACE}
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67}
TOP_METALS = {"TopMetal1": 126, "TopMetal2": 134}
FILLER = 22
NOFILL = 23

# Every corner sits on the 5 nm manufacturing grid
GRID = 0.005


def log(message):
    print(f"block_fill: {message}", flush=True)


def fail(message):
    print(f"block_fill: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


class Block:
    def __init__(self, path):
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            fail(f"cannot read {path}: {error}")
        tops = self.layout.top_cells()
        if len(tops) != 1:
            fail(f"{path} has {len(tops)} top cells, expected one")
        self.top = tops[0]
        self.dbu = self.layout.dbu
        self.grid = round(GRID / self.dbu)
        self.regions = {}

    def units(self, value):
        return round(value / self.dbu)

    def um2(self, area):
        return area * self.dbu ** 2

    def region(self, layer, datatype):
        key = (layer, datatype)
        if key not in self.regions:
            index = self.layout.find_layer(layer, datatype)
            region = db.Region()
            if index is not None:
                region = db.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.regions[key] = region
        return self.regions[key]

    def named(self, *names):
        region = db.Region()
        for name in names:
            region += self.region(*LAYERS[name])
        return region

    def halo(self, region, distance):
        return region.sized(self.units(distance))

    def edge_band(self, region, distance):
        return region.sized(self.units(distance)) - region.sized(-self.units(distance))


class Pattern:
    """Boxes per layer around a footprint that must fit the room"""

    def __init__(self, label, footprint, shapes, space_x, space_y):
        self.label = label
        self.footprint = footprint
        self.shapes = shapes
        self.space_x = space_x
        self.space_y = space_y


def boundary_of(block):
    boundary = db.Region(block.top.bbox())
    outline = block.named("prBoundary")
    if not outline.is_empty():
        boundary &= outline
    if boundary.is_empty():
        fail("the block has no area")
    box = boundary.bbox()
    if max(box.width(), box.height()) > block.units(WINDOW):
        fail(f"the block exceeds one {WINDOW:.0f} um window, and only global density is checked")
    return boundary


def fill(block, room, patterns):
    """Fill room with each pattern in turn, each in what the ones before left"""
    layout = db.Layout()
    layout.dbu = block.dbu
    placed = {}
    dropped = 0
    remaining = room
    for pattern in patterns:
        host = layout.create_cell("host")
        tile = layout.create_cell("tile")
        box = pattern.footprint
        left = db.Region()
        host.fill_region(remaining, tile.cell_index(), box,
                         db.Vector(box.width() + pattern.space_x, 0),
                         db.Vector(0, box.height() + pattern.space_y),
                         None, left, db.Vector(pattern.space_x, pattern.space_y), None)

        # Collect the footprints that sit on the grid
        footprints = db.Region()
        footprints.merged_semantics = False
        for instance in host.each_inst():
            for transform in instance.cell_inst.each_trans():
                shift = transform.disp
                if shift.x % block.grid or shift.y % block.grid:
                    dropped += 1
                else:
                    footprints.insert(box.moved(shift))

        # Drop footprints that crowd one another, because each piece of the room gets a grid of
        # its own and pieces can meet at a corner
        halos = footprints.sized(pattern.space_x - 1, pattern.space_y - 1, 2)
        halos.merged_semantics = False
        crowded = footprints.interacting(halos, 2)
        dropped += crowded.count()
        for footprint in footprints.not_interacting(halos, 2).each():
            shift = footprint.bbox().p1 - box.p1
            for name, boxes in pattern.shapes.items():
                shapes = placed.setdefault(name, db.Region())
                for shape in boxes:
                    shapes.insert(shape.moved(shift))
        remaining = left

    # Stop on any shape outside the room or too close to another
    for name, shapes in placed.items():
        if not (shapes - room).is_empty():
            fail(f"{name} fill left its room")
        space = FILL_SPACE[name]
        shapes.merged_semantics = False
        touching = shapes.merged().count() != shapes.count()
        if touching or not shapes.space_check(block.units(space)).is_empty():
            fail(f"{name} fill shapes closer than {space:.2f} um")
    return placed, dropped


def density(block, area, *regions):
    total = db.Region()
    for region in regions:
        total += region
    total.merge()
    return total.area() / area


def front_end_pattern(block, side):
    """Activ:filler square crossed by one GatPoly:filler stripe"""
    u = block.units
    activ = db.Box(0, 0, u(side), u(side))
    width = u(STRIPE_WIDTH)
    edge = (u(side) - width) // 2
    edge -= edge % block.grid
    if edge < u(STRIPE_EDGE):
        fail(f"a GatPoly stripe does not fit an Activ square of {side} um")
    cap = u(POLY_END_CAP)
    stripe = db.Box(-cap, edge, u(side) + cap, edge + width)
    footprint = db.Box(-cap, 0, u(side) + cap, u(side))
    shapes = {"Activ": [activ], "GatPoly": [stripe]}
    return Pattern(f"{side:.1f} um Activ squares", footprint, shapes, u(POLY_SPACE), u(ACTIV_SPACE))


def activ_pattern(block, side):
    """Activ:filler square alone, for gaps too small for a stripe"""
    box = db.Box(0, 0, block.units(side), block.units(side))
    return Pattern(f"{side:.1f} um Activ squares", box, {"Activ": [box]},
                   block.units(ACTIV_SPACE), block.units(ACTIV_SPACE))


def metal_pattern(block, width, height, space):
    box = db.Box(0, 0, block.units(width), block.units(height))
    return Pattern(f"{width:.1f} by {height:.1f} um {space:.2f} um apart", box, {"metal": [box]},
                   block.units(space), block.units(space))


def front_end_room(block, boundary):
    """Where Activ squares and their GatPoly stripes may go"""
    activ = block.named("Activ", "Activ_mask")
    cont_poly = block.named("Cont", "GatPoly")
    implants = block.named("pSD", "nSD_block", "SalBlock")
    wells = block.named("NWell", "nBuLay")

    # Keep the larger of the two rules' clearances from each drawn layer
    keep_out = block.halo(activ, max(ACTIV_TO_ACTIV, POLY_TO_DRAWN))
    keep_out += block.halo(cont_poly, max(ACTIV_TO_CONT_POLY, POLY_TO_DRAWN))
    keep_out += block.halo(implants, POLY_TO_DRAWN)
    keep_out += block.edge_band(wells, max(ACTIV_TO_NWELL, POLY_TO_DRAWN))
    keep_out += block.halo(block.named("TRANS"), max(ACTIV_TO_TRANS, POLY_TO_DRAWN))
    keep_out += block.edge_band(block.named("PWell_block"), ACTIV_TO_PWELL_BLOCK)
    keep_out += block.halo(block.named("Activ_filler"), ACTIV_SPACE)
    keep_out += block.halo(block.named("GatPoly_filler"), POLY_SPACE)
    keep_out += block.named("Activ_nofill", "GatPoly_nofill")

    # Treat the outside of the block as a drawn shape
    return boundary.sized(-block.units(POLY_TO_DRAWN)) - keep_out


def metal_room(block, boundary, layer, clearance):
    keep_out = block.halo(block.region(layer, 0), clearance)
    keep_out += block.halo(block.named("TRANS"), METAL_TO_TRANS)
    keep_out += block.region(layer, NOFILL) + block.named("NoMetFiller")
    return boundary.sized(-block.units(clearance)) - keep_out


def closest_above(results, target):
    """Result closest above the target, else the densest"""
    above = [result for result in results if result[0] >= target]
    if above:
        return min(above, key=lambda result: result[0])
    return max(results, key=lambda result: result[0])


def fill_front_end(block, boundary, area, cell):
    activ_drawn = block.named("Activ", "Activ_mask", "Activ_filler")
    poly_drawn = block.named("GatPoly", "GatPoly_filler")
    activ_before = density(block, area, activ_drawn)
    poly_before = density(block, area, poly_drawn)
    room = front_end_room(block, boundary)
    log(f"Activ {100 * activ_before:.1f} %, GatPoly {100 * poly_before:.1f} % drawn, "
        f"{block.um2(room.area()):.0f} um2 of room for Activ and GatPoly filler")

    # Try each square size, with smaller squares in what it leaves
    leftovers = [front_end_pattern(block, ACTIV_SIDES[0]),
                 activ_pattern(block, ACTIV_LEFTOVER_SIDE)]
    results = []
    for side in ACTIV_SIDES:
        pattern = front_end_pattern(block, side)
        placed, dropped = fill(block, room, [pattern] + leftovers)
        value = density(block, area, activ_drawn, placed.get("Activ", db.Region()))
        results.append((value, pattern, placed, dropped))
    value, pattern, placed, dropped = closest_above(results, ACTIV_TARGET)

    # Write the chosen fill
    activ = placed.get("Activ", db.Region())
    poly = placed.get("GatPoly", db.Region())
    cell.shapes(block.layout.layer(1, FILLER)).insert(activ)
    cell.shapes(block.layout.layer(5, FILLER)).insert(poly)
    poly_value = density(block, area, poly_drawn, poly)
    log(f"Activ:filler {activ.count()} squares, {pattern.label} then smaller, "
        f"{dropped} dropped off the grid or crowded, Activ {100 * value:.1f} %")
    log(f"GatPoly:filler {poly.count()} stripes {STRIPE_WIDTH:.1f} um wide, "
        f"GatPoly {100 * poly_value:.1f} %")
    return {"Activ": value, "GatPoly": poly_value}


def fill_metal(block, boundary, area, cell, name):
    layer = METALS[name]
    drawn = block.region(layer, 0)
    before = density(block, area, drawn, block.region(layer, FILLER))

    # Redraw the flow's filler of this metal, because its 1.2 um spacing cannot reach the target
    block.layout.clear_layer(block.layout.layer(layer, FILLER))

    # Try each square size and spacing, with smaller shapes in what it leaves
    results = []
    for clearance in METAL_CLEARANCES:
        room = metal_room(block, boundary, layer, clearance)
        for side in METAL_SIDES:
            for space in METAL_SPACES:
                patterns = [metal_pattern(block, side, side, space)]
                patterns += [metal_pattern(block, width, height, space)
                             for width, height in METAL_LEFTOVERS]
                placed, dropped = fill(block, room, patterns)
                value = density(block, area, drawn, placed.get("metal", db.Region()))
                results.append((value, patterns[0], placed, dropped, clearance))
        if any(result[0] >= METAL_TARGET for result in results):
            break
    value, pattern, placed, dropped, clearance = closest_above(results, METAL_TARGET)

    # Write the chosen fill
    metal = placed.get("metal", db.Region())
    cell.shapes(block.layout.layer(layer, FILLER)).insert(metal)
    log(f"{name}:filler {metal.count()} shapes, {pattern.label} then smaller, "
        f"{clearance:.2f} um from {name}, {dropped} dropped off the grid or crowded")
    log(f"{name} {100 * before:.1f} % with the flow's filler, {100 * value:.1f} % with this one")
    return value


def main():
    if len(sys.argv) != 3:
        fail("usage: block_fill.py routed.gds filled.gds")
    source, target = sys.argv[1], sys.argv[2]

    # Read the routed block
    log(f"reading {source}")
    block = Block(source)
    boundary = boundary_of(block)
    area = boundary.area()
    log(f"{block.top.name}, {block.um2(area):.0f} um2 inside its boundary")

    # Fill into a cell of its own
    cell = block.layout.create_cell(block.top.name + "_BLOCK_FILL")
    block.top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    figures = fill_front_end(block, boundary, area, cell)
    for name in METALS:
        figures[name] = fill_metal(block, boundary, area, cell, name)

    # Measure the top metals, filled by the flow
    for name, layer in TOP_METALS.items():
        figures[name] = density(block, area, block.region(layer, 0), block.region(layer, FILLER))
        log(f"{name} {100 * figures[name]:.1f} % with the flow's filler")

    # Check every density against its limits
    failed = []
    for name, value in figures.items():
        low, high = DENSITY_LIMITS[name]
        if value < low or (high is not None and value > high):
            failed.append(f"{name} {100 * value:.1f} %")
    if failed:
        fail("density outside its limits after fill: " + ", ".join(failed))

    # Write the filled block
    block.layout.write(target)
    log(f"wrote {target}")


if __name__ == "__main__":
    main()
