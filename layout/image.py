# ----------------------------------------------------------------------------
# image.py: picture of the drawn transimpedance half
# ----------------------------------------------------------------------------
# Run as `klayout -zz -r layout/image.py -rd gds=FILE -rd lyp=FILE -rd out=FILE`.
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

view.save_image_with_options(out, 900, 900, 0, 0, 2, pya.DBox(), False)
