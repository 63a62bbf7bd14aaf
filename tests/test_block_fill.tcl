# Block fill on small drawn blocks

namespace eval fill_test {
    variable script [file join $::root scripts block_fill.py]
    variable python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lazuli_fill_[pid]]

    # A block of the given side with rows, wires and the top metals' stripes. Top metal
    # stripes cover the given share of the block.
    variable draw {
import sys
import klayout.db as db

path, side, top_share = sys.argv[1], float(sys.argv[2]), float(sys.argv[3])
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("block")


def box(layer, datatype, x1, y1, x2, y2):
    top.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))


# Stripes of the top metals span the block and set its extent
pitch = 20.0
x = 0.0
while x < side:
    box(126, 0, x, 0, min(side, x + pitch * top_share), side)
    box(134, 0, 0, x, side, min(side, x + pitch * top_share))
    x += pitch

# A row of devices across the middle
middle = side / 2
box(31, 0, 10, middle, side - 10, middle + 2)
for index in range(8):
    x = 12 + index * 4
    box(1, 0, x, middle - 3, x + 2, middle - 1)
    box(5, 0, x + 0.8, middle - 3.5, x + 0.95, middle - 0.5)
    box(6, 0, x + 0.2, middle - 2.5, x + 0.36, middle - 2.34)
    box(14, 0, x - 0.2, middle + 0.2, x + 2.2, middle + 1.8)

# Wires on each metal
for layer in (8, 10, 30, 50, 67):
    for index in range(5):
        y = 5 + index * 7.3
        box(layer, 0, 3, y, side - 3, y + 0.2)
layout.write(path)
}

    # Every clearance and space the fill must keep, counted as markers
    variable check {
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


markers = 0
activ_fill = region(1, 22)
poly_fill = region(5, 22)
markers += region(1, 0).separation_check(activ_fill, 420).count()
markers += (region(5, 0) + region(6, 0)).separation_check(activ_fill, 1100).count()
markers += region(31, 0).separation_check(activ_fill, 1000).count()
markers += (region(1, 0) + region(5, 0) + region(6, 0) + region(14, 0)).separation_check(poly_fill, 1100).count()
markers += region(31, 0).separation_check(poly_fill, 1100).count()
markers += activ_fill.space_check(420).count() + poly_fill.space_check(800).count()
markers += activ_fill.width_check(1000).count() + poly_fill.width_check(700).count()
for layer in (8, 10, 30, 50, 67):
    fill = region(layer, 22)
    markers += region(layer, 0).separation_check(fill, 420).count()
    markers += fill.space_check(420).count() + fill.width_check(1000).count()
    markers += fill.with_bbox_max(5001, None).count()
markers += (activ_fill + poly_fill - db.Region(top.bbox())).count()
print(f"markers = {markers}")
print(f"activ_shapes = {activ_fill.count()}")
}
}
file delete -force $fill_test::scratch
file mkdir $fill_test::scratch

# Draw a block, fill it and return the fill's output
proc fill_test::run {name side top_share} {
    variable python
    variable script
    variable scratch
    variable draw
    set drawn [file join $scratch $name.gds]
    exec $python -c $draw $drawn $side $top_share
    return [exec $python $script $drawn [file join $scratch ${name}_filled.gds] 2>@1]
}

# One figure printed by the checker on a filled block
proc fill_test::checked {name figure} {
    variable python
    variable scratch
    variable check
    set output [exec $python -c $check [file join $scratch ${name}_filled.gds]]
    if {![regexp -line "^$figure = (.+)$" $output -> value]} {
        error "no $figure in: $output"
    }
    return $value
}

# One density printed by the fill
proc fill_test::density {output pattern} {
    if {![regexp -line $pattern $output -> value]} {
        error "no match for $pattern in: $output"
    }
    return $value
}

# A small block fills to the middle of each range and keeps every clearance
catch {fill_test::run small 60 0.4} output
expect_near fill_activ {fill_test::density $output {Activ ([0-9.]+) %$}} 45 10
expect_near fill_metal2 {fill_test::density $output {Metal2 [0-9.]+ % with the flow's filler, ([0-9.]+) %}} 47.5 12.5
expect_equal fill_markers {fill_test::checked small markers} 0
expect_equal fill_activ_placed {expr {[fill_test::checked small activ_shapes] > 0}} 1

# Top metals out of range, a block larger than a window and an unreadable file fail
expect_error fill_top_metal_short {fill_test::run sparse 60 0.1} "*density outside its limits*TopMetal1*"
expect_error fill_too_large {fill_test::run large 820 0.4} "*exceeds one 800 um window*"
expect_error fill_unreadable {exec $fill_test::python $fill_test::script [file join $fill_test::scratch absent.gds] [file join $fill_test::scratch out.gds]} "*cannot read*"

file delete -force $fill_test::scratch
