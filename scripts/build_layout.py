# Writes build/gds/CELL.gds for every cell in plutile.cells.CELLS (or the
# cells named in $PLUTILE_CELLS, space-separated).
# Run under KLayout with the kit's PCells:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r scripts/build_layout.py
# (the Makefile's `gds` target sets it).
import os
import sys

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, root)

import klayout.db as kdb  # noqa: E402

from plutile import cells, pcells  # noqa: E402
from plutile.primitives import capcell, ring, spiral, varactor, xpair  # noqa: E402
from plutile.primitives import mirror  # noqa: E402

GENERATORS = {"ring": ring.draw, "spiral": spiral.draw, "xpair": xpair.draw, "varactor": varactor.draw,
              "mirror": mirror.draw, "capcell": capcell.draw}


def build(name, out_dir):
    kind, params = cells.CELLS[name]
    layout = pcells.new_layout()
    top = GENERATORS[kind](layout, name=name, **params)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False      # same parameters, same bytes
    options.write_context_info = False
    options.select_cell(top.cell_index())
    path = os.path.join(out_dir, name + ".gds")
    layout.write(path, options)
    return path


def main():
    out_dir = os.environ.get("PLUTILE_GDS_DIR", os.path.join(root, "build", "gds"))
    os.makedirs(out_dir, exist_ok=True)
    names = os.environ.get("PLUTILE_CELLS", "").split() or list(cells.CELLS)
    for name in names:
        if name not in cells.CELLS:
            raise SystemExit(f"build_layout: unknown cell {name}")
        print("wrote", build(name, out_dir))


try:
    main()
except Exception as exc:  # klayout -zz -r would print the trace and still exit 0 on some paths
    import traceback
    traceback.print_exc()
    sys.stderr.write(f"build_layout: {exc}\n")
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(1)
