import os
import pathlib

import klayout.db as db
import klayout.lay as lay

layout = db.Layout()
for name in ("phase_modulator", "upmixer"):
    layout.read(f"build/gds/{name}.gds")
modulator, upmixer = layout.cell("phase_modulator"), layout.cell("upmixer")

# both cells side by side, tops aligned
top = layout.create_cell("switch_core")
gap = 10.0 / layout.dbu
top.insert(db.CellInstArray(modulator.cell_index(), db.Trans(-modulator.bbox().left, -modulator.bbox().top)))
top.insert(db.CellInstArray(upmixer.cell_index(),
                            db.Trans(modulator.bbox().width() + gap - upmixer.bbox().left, -upmixer.bbox().top)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.show_layout(layout, False)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.select_cell(top.cell_index(), 0)
view.max_hier()
view.zoom_fit()
pathlib.Path("build").mkdir(exist_ok=True)
view.save_image("build/switch_core.png", 900, 560)
