# Slice array picture

import os

import pya

SOURCE = "build/layout/slice_array.gds"
TARGET = "doc/slice_array_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 2400

if not os.path.exists(SOURCE):
    raise FileNotFoundError(f"{SOURCE} is missing; build the layout first")

view = pya.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Size the picture to the cell's aspect
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width() * 1.1))
view.save_image_with_options(TARGET, WIDTH, height, 0, 0, 0, pya.DBox(), False)
print(f"wrote {TARGET}: {WIDTH} x {height} px, {os.path.getsize(TARGET) // 1024} kB", flush=True)
