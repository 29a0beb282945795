"""Draws each leaf block of the core into build/layout/CELL.gds.

Run as: klayout -zz -r layout/draw.py [-rd cells=kayread_pair,kayread_decision]
"""

import importlib
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import kit  # noqa: E402

BLOCKS = ["kayread_clamp_bias", "kayread_sense_path", "kayread_pair", "kayread_decision", "kayread_dice_latch"]
OUT = HERE.parent / "build" / "layout"


def main(names):
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        if name not in BLOCKS:
            raise SystemExit(f"no block {name}")
        module = importlib.import_module(name)
        layout = kit.new_layout()
        top = module.draw(layout)
        if top.name != name:
            raise SystemExit(f"{name} drew a top cell named {top.name}")
        layout.write(str(OUT / f"{name}.gds"))
        print(f"{name}: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um")


chosen = globals().get("cells")
main(chosen.split(",") if chosen else BLOCKS)
