# png: doc/img/sram_array.png, doc/img/sram_bitcell.png, doc/img/sram_col_pair.png,
# doc/img/sram_rowdrv_pair.png and doc/img/sram_bank.png from build/gds
# (KLayout LayoutView, batch).
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py
import os
import pya

ROOT = os.getcwd()
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (49, 0), (50, 0)}

# (GDS, cell shown, width in pixels); the row driver's GDS holds the pair cell beside the row
for name, cell, px in (("sram_array", None, 640), ("sram_bitcell", None, 480),
                       ("sram_col_pair", None, 240), ("sram_rowdrv", "sram_rowdrv_pair", 800),
                       ("sram_bank", None, 800)):
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")
    if not os.path.isfile(gds):
        raise RuntimeError(f"{gds} is missing: run make layout first")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        view.set_layer_properties(it, lp)
        it.next()
    if cell:
        cv = view.cellview(0)
        cv.cell = cv.layout().cell(cell)
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)   # the drawing and a 0.5 um margin
    h = int(px * box.height() / box.width())
    view.zoom_box(box)
    os.makedirs(os.path.join(ROOT, "doc", "img"), exist_ok=True)
    out = os.path.join(ROOT, "doc", "img", (cell or name) + ".png")
    view.save_image(out, px, h)
    print(f"wrote {out} ({px} x {h})")
