import os
import sys

import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/trigen.gds'
target = sys.argv[2] if len(sys.argv) > 2 else 'doc/trigen_layout.png'
properties = os.environ.get('PDK_ROOT', '/opt/pdk') + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'

view = lay.LayoutView()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'true')
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = 1200
view.zoom_box(box.enlarged(2, 2))
view.save_image(target, int(height * box.width() / box.height()) + 20, height)
