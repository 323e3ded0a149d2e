"""PNG of a drawn block from its GDS, in the kit's layer colours (run with $PYTHON_EXE)."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", default="slicer_bank")
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args(argv)

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            print(f"plot_layout: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        print(f"plot_layout: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    view.cellview(index).cell = layout.cell(args.cell)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(args.cell).dbbox()
    height = max(1, round(args.pixels * box.height() / box.width()))
    view.save_image(args.png, args.pixels, height)
    print(f"{args.cell}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
