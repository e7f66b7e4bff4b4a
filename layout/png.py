# png: doc/img/sram_array.png, doc/img/sram_bitcell.png and doc/img/sram_bank.png from build/gds
# (KLayout LayoutView, batch).
# Run: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py
import os
import pya

ROOT = os.getcwd()
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (49, 0), (50, 0)}

for name, px in (("sram_array", 640), ("sram_bitcell", 480), ("sram_bank", 800)):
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
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)   # the drawing and a 0.5 um margin
    h = int(px * box.height() / box.width())
    view.zoom_box(box)
    os.makedirs(os.path.join(ROOT, "doc", "img"), exist_ok=True)
    out = os.path.join(ROOT, "doc", "img", name + ".png")
    view.save_image(out, px, h)
    print(f"wrote {out} ({px} x {h})")
