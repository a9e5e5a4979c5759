"""The core's two leaf cells, lim_stage and lim_rect, alone, each with its ports labelled, for the
wiring generator's check one level down (the core's abutment against its leaves).

    python3 tests/wiring/core_leaves.py build/layout/lim_core.gds build/wiring_core

The core's GDS holds each leaf as a cell of its own with no labels (the core labels its ports in
its top cell only). This copies each leaf's hierarchy into a GDS of its own and labels its ports as
the core labels its own: a 0.3 um square of Metal4 (50/0) with the port's text (50/25), on the
bands the core's labels sit on (the leaves share the core's frame in y): vdd, vss, vbn, vbr, en and
isum at x = 0.2 um, the chain pair's pieces at each end (inputs at the left, outputs at the right).
"""
import os
import sys

import klayout.db as db

src, out = sys.argv[1:3]
ly = db.Layout()
ly.read(src)
top = ly.top_cell()
if top.name != "lim_core":
    raise SystemExit(f"core_leaves: the top cell of {src} is {top.name}, not lim_core")
text_l, metal_l = ly.find_layer(50, 25), ly.find_layer(50, 0)
if text_l is None or metal_l is None:
    raise SystemExit(f"core_leaves: no Metal4 labels in {src}")
band = {s.text_string: s.dtext.y for s in top.shapes(text_l).each() if s.is_text()}
for name in ("vdd", "vss", "vbn", "vbr", "en", "isum", "inp", "inn"):
    if name not in band:
        raise SystemExit(f"core_leaves: no label {name} in {src}")
y_p, y_n = band["inp"], band["inn"]

# the ports of each leaf: (name, band, end) with end "l" at x = 0.2 um, "r" at the cell's width less 0.2
PORTS = {
    "lim_stage": [("vdd", band["vdd"], "l"), ("vss", band["vss"], "l"), ("vbn", band["vbn"], "l"),
                  ("en", band["en"], "l"), ("inp", y_p, "l"), ("inn", y_n, "l"),
                  ("outp", y_p, "r"), ("outn", y_n, "r")],
    "lim_rect": [("vdd", band["vdd"], "l"), ("vss", band["vss"], "l"), ("vbr", band["vbr"], "l"),
                 ("en", band["en"], "l"), ("inp", y_p, "l"), ("inn", y_n, "l"),
                 ("iout", band["isum"], "l")],
}
os.makedirs(out, exist_ok=True)
for leaf, ports in PORTS.items():
    cell = ly.cell(leaf)
    if cell is None:
        raise SystemExit(f"core_leaves: no cell {leaf} in {src}")
    one = db.Layout()
    one.dbu = ly.dbu
    new = one.create_cell(leaf)
    new.copy_tree(cell)
    box = new.dbbox()
    t, m = one.layer(50, 25), one.layer(50, 0)
    for name, y, end in ports:
        x = box.left + 0.2 if end == "l" else box.right - 0.2
        # the label must sit on the leaf's own Metal4
        probe = db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01)
        if not any(True for _ in new.begin_shapes_rec_touching(m, probe)):
            raise SystemExit(f"core_leaves: no Metal4 of {leaf} under its port {name} at {x:.2f}, {y:.2f} um")
        new.shapes(m).insert(db.DBox(x - 0.15, y - 0.15, x + 0.15, y + 0.15))
        new.shapes(t).insert(db.DText(name, db.DTrans(x, y)))
    one.write(os.path.join(out, f"{leaf}.gds"))
    print(f"core_leaves: {leaf} {box.width():.2f} x {box.height():.2f} um, {len(ports)} ports")
