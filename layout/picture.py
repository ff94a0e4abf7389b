"""PNG of a GDS with the kit's layer colours: `$PYTHON_EXE layout/picture.py GDS LYP PNG`."""

import sys

import klayout.lay as lay


def main(gds, lyp, png, width=1200, height=640):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    main(*sys.argv[1:])
