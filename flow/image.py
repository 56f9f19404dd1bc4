# ----------------------------------------------------------------------------
# image.py: picture of the routed sequencer
# ----------------------------------------------------------------------------
# Run as `klayout -zz -r flow/image.py -rd gds=FILE -rd lyp=FILE -rd out=FILE`.
import pya

SIZE_PX = 640

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

view.save_image_with_options(out, SIZE_PX, SIZE_PX, 0, 0, 1, pya.DBox(), False)
