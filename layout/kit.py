# IHP PCells and outputs for the layout scripts
import os
import sys

# require the kit's location from the environment
if not os.environ.get("PDK_ROOT"):
    sys.exit("PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# make the kit's PCell library importable outside the KLayout application
for sub in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.insert(0, os.path.join(KIT, sub))
os.environ.setdefault("KLAYOUT_PATH", KIT)

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402

sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def new_layout(top_name):
    """Return an empty 1 nm layout and its top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(top_name)


def pcell(layout, name, **params):
    """Place one kit PCell variant; the kit takes every parameter as a string."""
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise SystemExit(f"the kit has no PCell {name}")
    return cell


def layer(layout, number, datatype=0):
    return layout.layer(number, datatype)


def save(layout, top, name):
    """Write build/layout/NAME.gds and the small picture doc/layout_NAME.png."""
    out = os.path.join(ROOT, "build", "layout")
    os.makedirs(out, exist_ok=True)
    gds = os.path.join(out, f"{name}.gds")
    layout.write(gds)
    print(f"wrote {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    png = os.path.join(ROOT, "doc", f"layout_{name}.png")
    view.save_image(png, 640, 480)
    print(f"wrote {png}")
