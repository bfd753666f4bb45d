#------------------------------------------------------------------------------
# png.py
# Picture of the core layout for the documents
#------------------------------------------------------------------------------
# Run with: klayout -zz -rd gds=build/layout/core.gds -rd png=doc/core_layout.png -r layout/png.py
import os
import pya

# Kit colours, whole hierarchy, white background
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Width fixed, height from the cell's aspect
box = view.active_cellview().cell.dbbox()
width = 600
view.save_image(png, width, int(width * box.height() / box.width()))
