"""A PNG of a GDS with the kit's layer colours, for the README and reviews.
    klayout -zz -r layout/snapshot.py -rd gds=build/udamp_ota.gds -rd lyp=.../sg13g2.lyp -rd out=X.png
"""
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 - gds, lyp, out come from klayout -rd
view.set_config("background-color", "#ffffff")
view.max_hier()
view.load_layer_props(lyp)  # noqa: F821
view.zoom_fit()
view.save_image(out, 1400, 440)  # noqa: F821
