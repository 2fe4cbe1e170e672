import os
import pya

# A small picture of the drawn core, with the kit's layer colours.
gds = os.environ.get("LDO_CORE_GDS", "build/gds/ldo_core.gds")
png = os.environ.get("LDO_CORE_PNG", "docs/ldo_core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.exists(gds):
    raise RuntimeError(f"{gds} is missing: run make layout first")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 700, 1500)
print(f"wrote {png}")
