# Picture of the resonator layout for the documents (doc/resonator_layout.png)
# Run: klayout -zz -r layout/picture.py -rd gds=build/layout/resonator.gds -rd png=doc/resonator_layout.png

import pya

# active, poly, nwell, metal1 to metal5, the MIM and TopMetal1: enough to read the floorplan
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by klayout -rd)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()
view.zoom_fit()
view.save_image(png, 520, 1000)  # noqa: F821
print(f"{png}: written")  # noqa: F821
