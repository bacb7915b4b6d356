import os
import sys

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp.gds")
view.load_layer_props(f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
size = (int(sys.argv[3]), int(sys.argv[4])) if len(sys.argv) > 4 else (900, 760)
view.save_image(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png", *size)
