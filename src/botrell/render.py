import argparse
import os
import sys
import tempfile

import klayout.lay as lay

MARGIN = 0.05
SCREEN_WIDTH = 200


def layer_properties():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set, so the SG13G2 layer properties cannot be found.")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(path):
        raise ValueError(f"layer properties file {path} does not exist.")
    return path


def render(gds, cell, png, width=1200, text=True):
    if width < 1:
        raise ValueError(f"image width must be positive, not {width}.")
    lyp = layer_properties()
    if not os.path.isfile(gds):
        raise ValueError(f"GDS file {gds} does not exist.")

    # load and check the cell
    view = lay.LayoutView()
    try:
        index = view.load_layout(gds, True)
    except RuntimeError:
        raise ValueError(f"{gds} cannot be read as a layout.") from None
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"cell {cell} is not in {gds}.")
    box = top.dbbox()
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise ValueError(f"cell {cell} in {gds} has no shapes.")

    # view setup
    view.load_layer_props(lyp)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("text-visible", "true" if text else "false")
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    # frame with a margin, height from the aspect ratio
    margin = MARGIN * max(box.width(), box.height())
    frame = box.enlarged(margin, margin)
    height = max(1, round(width * frame.height() / frame.width()))
    view.zoom_box(frame)

    # the label font is a fixed-size bitmap, so scale it and the lines
    # with the image width to keep labels readable on wide pictures
    resolution = min(1.0, SCREEN_WIDTH / width)

    # write under a temporary name so a failure leaves no partial PNG
    folder = os.path.dirname(os.path.abspath(png))
    try:
        handle, temporary = tempfile.mkstemp(suffix=".png", dir=folder)
    except OSError as error:
        raise ValueError(f"cannot write to {folder} ({error.strerror}).") from None
    os.close(handle)
    os.chmod(temporary, 0o644)
    try:
        view.save_image_with_options(temporary, width, height, 0, 0, resolution, frame, False)
        os.replace(temporary, png)
    except (OSError, RuntimeError) as error:
        os.unlink(temporary)
        reason = getattr(error, "strerror", None) or "image export failed"
        raise ValueError(f"cannot write {png} ({reason}).") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m botrell.render", description="Draw a PNG picture of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    parser.add_argument("--no-text", action="store_true", help="leave the labels out")
    args = parser.parse_args(argv)
    try:
        render(args.gds, args.cell, args.png, args.width, not args.no_text)
    except (ValueError, RuntimeError) as error:
        sys.exit(f"render: {error}")


if __name__ == "__main__":
    main()
