"""A PNG of a GDS with the kit's layer colours, for the README and reviews.
    klayout -zz -r layout/snapshot.py -rd gds=build/udamp_ota.gds -rd lyp=.../sg13g2.lyp -rd out=X.png
        [-rd width=1400 -rd height=440]
"""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 - gds, lyp, out (and width, height) come from klayout -rd
view.set_config("background-color", "#ffffff")
view.max_hier()
view.load_layer_props(lyp)  # noqa: F821
view.zoom_fit()
size = globals()
view.save_image(out, int(size.get("width") or 1400), int(size.get("height") or 440))  # noqa: F821
