import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TECH = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build", "gds", "int1.gds"))
view.load_layer_props(TECH)
view.max_hier()
# drawn layers only: implants, markers and text layers hide the devices
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0)}
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(it, props)
    it.next()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(os.path.join(ROOT, "doc", "int1_layout.png"), 560, 1800)
