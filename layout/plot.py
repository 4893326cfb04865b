# Core layout picture
# Generates doc/core_layout.png from build/layout/core.gds.
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

source = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
if not source.is_file():
    sys.exit(f"error: {source} is missing; run make layout")

# Colour the layers that show the floor plan
colours = {(1, 0): 0x2e8b57, (5, 0): 0xd03030, (31, 0): 0xb0b0b0, (8, 0): 0x4060c0, (10, 0): 0xa070d0,
           (30, 0): 0x40a0a0, (50, 0): 0xc0a030, (36, 0): 0xe07020, (126, 0): 0x806040, (134, 0): 0x404040}

print(f"plot: reading {source}")
view = lay.LayoutView()
view.load_layout(str(source), True)
layout = view.cellview(0).layout()
top = layout.top_cells()
if len(top) != 1 or top[0].name != "core":
    sys.exit(f"error: {source} must hold the one top cell core")
view.clear_layers()
for (number, datatype), colour in colours.items():
    node = lay.LayerPropertiesNode()
    node.source = f"{number}/{datatype}@1"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 5
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Keep the picture's aspect and stay small
box = top[0].dbbox()
height = 900
width = max(200, int(height * box.width() / box.height()))
target.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(target), width, height)
size = target.stat().st_size
print(f"plot: wrote {target}, {width} x {height}, {size // 1024} kB, core {box.width():.1f} x {box.height():.1f} um")
if size > 300 * 1024:
    sys.exit(f"error: {target} is over 300 kB")
