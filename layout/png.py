# Render build/layout/CELL.gds to layout/CELL.png: klayout -zz -rd cell=CELL -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(f"build/layout/{cell}.gds", 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
keep = {(64, 20): "#b0d0ff", (65, 20): "#40c040", (66, 20): "#c03030", (67, 20): "#8080ff", (68, 20): "#3050ff",
        (69, 20): "#ff70ff", (70, 20): "#20c0c0", (71, 20): "#e0a000", (72, 20): "#a000a0", (89, 44): "#ff8000"}
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    key = (lp.source_layer, lp.source_datatype)
    if key in keep:
        lp.visible = True
        lp.fill_color = int(keep[key][1:], 16)
        lp.frame_color = int(keep[key][1:], 16)
        lp.dither_pattern = 1
    else:
        lp.visible = False
    view.set_layer_properties(it, lp)
    it.next()
view.zoom_fit()

# Picture at the cell's own aspect, 1000 pixels on its longer side
box = view.active_cellview().cell.dbbox()
scale = 1000.0 / max(box.width(), box.height())
view.save_image(f"layout/{cell}.png", max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
