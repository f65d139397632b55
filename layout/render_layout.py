# ============================================================================
# render_layout.py    PNGs of the drawn calibration loop for the docs
# ============================================================================
#
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz \
#     -r layout/render_layout.py -rd gds=build/gds/calibration_loop.gds \
#     -rd png=doc/calibration_loop.png -rd core_png=doc/q_core.png
#
# The whole cell, and the Q core alone (the instance of q_core, zoomed).

import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set with -rd)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 320)  # noqa: F821
print(f"render_layout: wrote {png}")  # noqa: F821

layout = view.cellview(0).layout()
top = layout.top_cell()
core = next(inst for inst in top.each_inst() if inst.cell.name == "q_core")
box = core.bbox().to_dtype(layout.dbu)
view.zoom_box(db.DBox(box.left - 2, box.bottom - 2, box.right + 2, box.top + 8))
view.save_image(core_png, 1200, 520)  # noqa: F821
print(f"render_layout: wrote {core_png}")  # noqa: F821
