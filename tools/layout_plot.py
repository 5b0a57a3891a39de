# ----------------------------------------------------------------------------
# layout_plot.py - PNG of a drawn cell from its GDS
# ----------------------------------------------------------------------------

# KLayout runs this with -zz and passes gds, png and layers through -rd.

import klayout.lay as lay

WIDTH = 1100

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)  # noqa: F821
view.load_layer_props(layers)  # noqa: F821
view.max_hier()

# The image takes the cell's aspect ratio, so the fitted view fills it.
box = view.cellview(0).layout().top_cell().dbbox()
height = round(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_fit()
view.save_image(png, WIDTH, height)  # noqa: F821
