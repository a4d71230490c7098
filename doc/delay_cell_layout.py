# draws doc/delay_cell_layout.png from build/gds/delay_cell.gds; run from the project root after make gds
import os
import klayout.db as db
import klayout.lay as lay

pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = "build/gds/delay_cell.gds"
png = "doc/delay_cell_layout.png"

# drawing layers only, without implants, markers and labels
shown = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20)}
dnwell = (64, 18)
nwell = (64, 20)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# The kit's style draws the wells faintly, so they get heavy outlines here.
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    source = (props.source_layer, props.source_datatype)
    props.visible = source in shown
    if source == dnwell:
        props.frame_color = 0x0000a0
        props.fill_color = 0x8080ff
        props.width = 3
    elif source == nwell:
        props.frame_color = 0x008000
        props.width = 2
    view.set_layer_properties(layers, props)
    layers.next()

view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box.enlarged(0.5, 0.5))
view.save_image_with_options(png, 2400, 1200, 0, 2, 0, db.DBox(), False)
