# Layout picture from GDS
#
# Run inside KLayout: klayout -zz -r scripts/plot_layout.py -rd out=FILE.png -rd work=FILE.gds -rd gds="A.gds B.gds"

import pya

# place the cells side by side
layout = pya.Layout()
top = layout.create_cell("core")
x = 0.0
for path in gds.split():
    part = pya.Layout()
    part.read(path)
    source = part.top_cell()
    target = layout.create_cell(source.name)
    target.copy_tree(source)
    top.insert(pya.DCellInstArray(target.cell_index(), pya.DTrans(x - source.dbbox().left, -source.dbbox().bottom)))
    x += source.dbbox().width() + 10.0
    print(f"plot_layout: placed {source.name}")

# draw the layers that show the devices and the wiring
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layout.write(work)
view.load_layout(work, True)

# show the top cell, whose index in the file read back can differ
view.select_cell(view.cellview(0).layout().cell("core").cell_index(), 0)
styles = [
    ((64, 20), "#c8e6c9", 2), ((65, 20), "#2e7d32", 0), ((65, 44), "#66bb6a", 0),
    ((66, 20), "#d32f2f", 0), ((67, 20), "#8d6e63", 1), ((68, 20), "#1565c0", 1),
    ((69, 20), "#7b1fa2", 1), ((70, 20), "#ef6c00", 1), ((89, 44), "#fbc02d", 1), ((71, 20), "#455a64", 1),
]
for (number, datatype), color, dither in styles:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = int(color[1:], 16)
    props.frame_color = int(color[1:], 16)
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1600, 700)
print(f"plot_layout: wrote {out}")
