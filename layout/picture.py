import pya

# LAYERS SHOWN
# Implants and markers are left out to keep the picture readable.
SHOWN = {
    (64, 20): ("#b0b0ff", 1),
    (65, 20): ("#30c030", 2),
    (65, 44): ("#80e080", 2),
    (66, 20): ("#e03030", 3),
    (67, 20): ("#c0a040", 4),
    (68, 20): ("#3060ff", 5),
    (69, 20): ("#c040c0", 6),
}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.clear_layers()
for (layer, datatype), (color, pattern) in SHOWN.items():
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@1"
    properties.fill_color = int(color[1:], 16)
    properties.frame_color = int(color[1:], 16)
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
# The picture keeps the cell's aspect, 1600 pixels on its longer side.
box = view.active_cellview().cell.dbbox()
scale = 1600 / max(box.width(), box.height())
view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
