import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# drawing layers only, so the plot shows devices and wiring
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 5)}
for layer in view.each_layer():
    source = (layer.source_layer, layer.source_datatype)
    layer.visible = source in shown
view.zoom_fit()
view.save_image(png, 1200, 900)
