import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: plot.py CORE.gds OUT.png [x1 y1 x2 y2]")
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot: no layout at {gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(layers):
        sys.exit(f"plot: no layer properties at {layers}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    if len(argv) == 7:
        box = db.DBox(*[float(v) for v in argv[3:7]])
        view.zoom_box(box)
    else:
        view.zoom_fit()
    view.save_image(png, 1000, 960)
    print(f"plot: {png} from {gds}")


if __name__ == "__main__":
    main(sys.argv)
