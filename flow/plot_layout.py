"""Render the routed mr_ctrl layout to a PNG."""
import argparse
import os
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
run = Path(os.environ.get("SIGNOFF_DIR", root / "build" / "flow"))
parser = argparse.ArgumentParser()
parser.add_argument("--gds", type=Path, default=run / "orfs/results/asap7/mr_ctrl/base/6_final.gds")
parser.add_argument("--out", type=Path, default=root / "doc/plots/logic_layout.png")
parser.add_argument("--size", type=int, default=600)
args = parser.parse_args()

if not args.gds.is_file():
    raise SystemExit(f"error: no layout at {args.gds}")

platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout"
view = lay.LayoutView()
view.load_layout(str(args.gds), True)
view.load_layer_props(str(platform / "asap7.lyp"))
view.max_hier()

# Metals only, because the cell layers turn the picture grey
metals = {19, 20, 30, 40, 50, 60, 70}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current().dup()
    node.visible = node.source_layer in metals
    view.set_layer_properties(layers, node)
    layers.next()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

args.out.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(args.out), args.size, args.size)
print(f"{args.out}: {args.out.stat().st_size // 1024} kB")
