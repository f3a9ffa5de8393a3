"""Render a GDS to a small PNG with the kit's layer colours (headless LayoutView).

    klayout -zz -r layout/render_png.py -rd gds=<in.gds> -rd png=<out.png> [-rd box=x0,y0,x1,y1]
        [-rd width=1200] [-rd height=900]

box (um) zooms to a window (default: the whole top cell).  Writes to a temp name, then
renames, so a half-written PNG never sits under the final name.
"""
import os
from pathlib import Path

import pya


def main():
    g = globals()
    gds, png = g.get("gds"), g.get("png")
    if not gds or not png:
        raise SystemExit("render_png: usage: -rd gds=<in.gds> -rd png=<out.png> [-rd box=x0,y0,x1,y1]")
    gds, png = Path(gds).resolve(), Path(png).resolve()
    if not gds.is_file():
        raise SystemExit(f"render_png: gds={gds}: file not found")
    if not png.parent.is_dir():
        raise SystemExit(f"render_png: png={png}: folder does not exist")
    w, h = int(g.get("width") or 1200), int(g.get("height") or 900)
    lyp = Path(os.environ.get("KLAYOUT_PATH", "")) / "tech" / "sg13g2.lyp"
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    if lyp.is_file():
        view.load_layer_props(str(lyp))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    if g.get("box"):
        try:
            x0, y0, x1, y1 = (float(v) for v in g["box"].split(","))
        except ValueError:
            raise SystemExit(f"render_png: box={g['box']!r}: expected x0,y0,x1,y1 in um")
        view.zoom_box(pya.DBox(x0, y0, x1, y1))
    else:
        view.zoom_fit()
    tmp = png.with_name(png.stem + ".tmp.png")
    view.save_image(str(tmp), w, h)
    os.replace(tmp, png)
    print(f"wrote {png} ({png.stat().st_size} bytes)")


main()
