"""Feedback array layout picture."""

import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LAYERS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds="build/layout/naicap_cfarray.gds", png="doc/naicap_cfarray_layout.png"):
    if not os.path.isfile(gds):
        sys.exit(f"no layout in {gds}; run make layout first")
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the picture small; the array's units still read at this size
    view.save_image(png, 900, 900)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main(*sys.argv[1:])
