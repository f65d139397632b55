# ============================================================================
# render_layout.py    PNG of the drawn calibration loop for the docs
# ============================================================================
#
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#     -r layout/render_layout.py -rd gds=build/gds/calibration_loop.gds -rd png=doc/calibration_loop.png

import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set with -rd)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 320)  # noqa: F821
print(f"render_layout: wrote {png}")  # noqa: F821
