"""Makes the PNG of each drawn block from build/layout into doc/layout.

Run as: klayout -zz -r layout/snapshot.py [-rd cells=kayread_pair]
"""

import os
import pathlib

import pya

HERE = pathlib.Path(__file__).resolve().parent
SOURCE = HERE.parent / "build" / "layout"
OUT = HERE.parent / "doc" / "layout"
PROPERTIES = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 900


def snapshot(gds):
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width()) if box.width() else WIDTH
    view.save_image(str(OUT / f"{gds.stem}.png"), WIDTH, max(200, min(height, 1400)))


OUT.mkdir(parents=True, exist_ok=True)
chosen = globals().get("cells")
names = chosen.split(",") if chosen else sorted(path.stem for path in SOURCE.glob("*.gds"))
for name in names:
    snapshot(SOURCE / f"{name}.gds")
    print(f"doc/layout/{name}.png")
