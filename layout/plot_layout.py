import os
import pya

GDS = globals().get("gds", "build/layout/integ1.gds")
PNG = globals().get("png", "doc/integ1_layout.png")
PROPS = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Implants, wells and markers hide the devices at this scale.
hidden = {"pSD", "nSD", "NWell", "nBuLay", "SalBlock", "EXTBlock", "Substrate", "HeatRes", "HeatTrans", "TEXT", "Vmim"}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current().dup()
    props.visible = props.source_layer >= 0 and props.name.split(".")[0] not in hidden
    view.set_layer_properties(iterator, props)
    iterator.next()

view.save_image(PNG, 900, 900)
