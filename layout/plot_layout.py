# ============================================================================
# plot_layout.py: PNG view of a GDS with the kit's layer colours
# ============================================================================
# Run with KLayout's Python ($PYTHON_EXE), which has the klayout module.
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT       = Path(__file__).resolve().parent.parent
GDS        = ROOT / "build" / "gds" / "ramp_integrator.gds"
PNG        = ROOT / "doc" / "ramp_integrator_layout.png"
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
WIDTH      = 1000
HEIGHT     = 720


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    png = Path(argv[2]) if len(argv) > 2 else PNG
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: {gds} is missing; run make layout first")
    if not PROPERTIES.is_file():
        raise SystemExit(f"plot_layout.py: the kit's layer properties {PROPERTIES} are missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv)
