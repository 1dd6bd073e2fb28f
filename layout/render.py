import os
import pya

source = os.environ["LAYOUT_GDS"]
target = os.environ["LAYOUT_PNG"]
width = int(os.environ.get("LAYOUT_PNG_WIDTH", "1600"))

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# hide the marker and text layers, which only clutter a small picture
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    info = view.cellview(props.cellview()).layout().get_info(props.layer_index()) if props.layer_index() >= 0 else None
    props.visible = info is not None and (info.layer, info.datatype) in shown
    view.set_layer_properties(it, props)
    it.next()

cell = view.cellview(0).cell
bounds = cell.dbbox().enlarged(2.0, 2.0)
height = int(width * bounds.height() / bounds.width())
view.resize(width, height)
view.zoom_box(bounds)
view.save_image(target, width, height)
