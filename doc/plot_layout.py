import os
import sys

import klayout.lay as lay

# Writes doc/layout.png from build/layout/winc_core.gds with the kit's layer colours.
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/winc_core.gds"
out = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"
if not os.path.exists(gds):
    sys.exit(f"no layout at {gds}; run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(f"{pdk}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(out, 1400, 620)
print(f"wrote {out}")
