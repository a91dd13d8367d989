"""Write a PNG of a built layout: klayout -zz -r tools/layout_view.py -rd gds=build/gds/ring_core.gds -rd png=doc/img/ring_core_layout.png [-rd width=1400 -rd height=420]"""
import pya

size = (int(globals().get("width", 760)), int(globals().get("height", 640)))
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, *size)
