# $PYTHON_EXE scripts/layout_png.py: writes doc/sar9_cdac.png, the picture of
# the drawn DAC array, from build/layout/sar9_cdac.gds. KLayout draws it,
# because Magic's plot needs a display.
import klayout.db as db
import klayout.lay as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout("build/layout/sar9_cdac.gds", 0)
view.max_hier()

# WHOLE ARRAY AND ONE CORNER
view.zoom_fit()
view.save_image("build/layout/whole.png", 1000, 420)
view.zoom_box(db.DBox(-9.5, -3.5, 21.5, 11.5))
view.save_image("build/layout/corner.png", 1000, 480)
