"""Core layout picture for the datasheet."""

import sys

import klayout.lay as lay


def main(arguments):
    if len(arguments) != 2:
        print("usage: $PYTHON_EXE layout/picture.py LAYOUT.gds PICTURE.png")
        return 2
    source, picture = arguments
    print(f"drawing {source} into {picture}")
    view = lay.LayoutView()
    view.load_layout(source)
    view.max_hier()
    view.zoom_fit()
    bounds = view.active_cellview().cell.dbbox()
    print(f"core outline {bounds.width():.1f} x {bounds.height():.1f} um")
    view.save_image(picture, 900, int(900 * bounds.height() / bounds.width()) + 20)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
