# ----------------------------------------------------------------------------
# image.py: picture of a layout for the docs
# ----------------------------------------------------------------------------
# Run as `klayout -zz -r layout/image.py -rd gds=FILE -rd lyp=FILE -rd out=FILE`,
# with -rd size=PIXELS and -rd oversampling=N where the defaults (900, 2) give
# too large a file.
import pya

size = int(globals().get("size", "900"))
oversampling = int(globals().get("oversampling", "2"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

view.save_image_with_options(out, size, size, 0, 0, oversampling, pya.DBox(), False)
