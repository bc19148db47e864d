# Picture of the drawn ring for the documents
import os
import pya

source = os.environ.get("GDS", "build/gds/vco_ring.gds")
target = os.environ.get("PNG", "doc/vco_ring.png")
technology = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(source, True)
view.load_layer_props(technology)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# hide the layers that only clutter a small picture
hidden = {(63, 0), (51, 0), (52, 0), (128, 0), (129, 0), (6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

view.zoom_fit()
view.save_image(target, 900, 740)
