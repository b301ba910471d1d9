# Generates doc/core_layout.png: the drawn core (build/layout/core.gds, from layout/core.py) as KLayout shows
# it with the kit's layer colours. Run by `make layout-png`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/plot_layout.py
import os
import pya

lyp = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
view = pya.LayoutView()
view.load_layout('build/layout/core.gds', 'sg13g2')
view.load_layer_props(lyp)
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()
os.makedirs('doc', exist_ok=True)
view.save_image('doc/core_layout.png', 900, 900)
