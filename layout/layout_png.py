# Picture of one drawn leaf for the documents, in KLayout's batch mode (make layout-png)
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# Longer side at 1000 pixels, the other in proportion
box = view.active_cellview().layout().top_cell().dbbox()
scale = 1000.0 / max(box.width(), box.height())
view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
