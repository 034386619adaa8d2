# ==============================================================================
# layout_png.py   small PNG of a GDS for the design notes
# ==============================================================================
# klayout -zz -r scripts/layout_png.py -rd gds=build/layout/int1.gds -rd png=doc/plots/int1_layout.png

import pya

gds = globals().get('gds', 'build/layout/int1.gds')
png = globals().get('png', 'doc/plots/int1_layout.png')

view = pya.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
print(f'wrote {png}')
