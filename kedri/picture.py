# =============================================================================
# picture.py          layout picture with scale and layer legend
# =============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

FIGURE_WIDTH = 7.0
DPI = 100
LEGEND_ROW = 0.15


class PictureError(RuntimeError):
    pass


def read_meta(path):
    """Size in um and drawn layers that layout/picture.py wrote beside its PNG."""
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such file")
    try:
        meta = json.loads(path.read_text())
        size = (float(meta["width_um"]), float(meta["height_um"]))
        layers = [(str(layer["name"]), str(layer["colour"])) for layer in meta["layers"]]
    except (ValueError, KeyError, TypeError) as error:
        raise PictureError(f"{path}: not a picture description ({error})") from None
    if not (size[0] > 0 and size[1] > 0):
        raise PictureError(f"{path}: block size {size} is not positive")
    if not layers:
        raise PictureError(f"{path}: no drawn layer")
    return size, layers


def layer_label(name):
    """'met1.drawing - 68/20' reads met1, 'diff.drawing - 65/20' diff."""
    return name.split(" - ")[0].split(".")[0]


def legend_entries(layers):
    """One entry per layer name, boundaries and markers left out."""
    entries = []
    for name, colour in layers:
        label = layer_label(name)
        if label in ("prBoundary", "areaid") or label in [entry[0] for entry in entries]:
            continue
        entries.append((label, colour))
    return entries


def draw(png, meta, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    (width, height), layers = read_meta(meta)
    image = plt.imread(png)
    aspect = height / width
    figure_height = max(2.5, min(9.0, 0.75 * FIGURE_WIDTH * aspect + 0.8))
    figure, axes = plt.subplots(figsize=(FIGURE_WIDTH, figure_height), dpi=DPI)
    axes.imshow(image, extent=(0, width, 0, height))
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title, fontsize=10)
    handles = [Patch(facecolor=colour, edgecolor="black", linewidth=0.3, label=label)
               for label, colour in legend_entries(layers)]
    # a long legend on a flat picture wraps into more columns
    rows = max(1, int((figure_height - 0.6) / LEGEND_ROW))
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=7, frameon=False,
                ncol=math.ceil(len(handles) / rows))
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)

    # a palette of 64 colours keeps the file small; the layers use fewer
    from PIL import Image
    with Image.open(out) as drawn:
        drawn.convert("RGB").quantize(colors=64).save(out, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kedri.picture")
    parser.add_argument("--png", required=True, help="bare view from layout/picture.py")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    try:
        draw(args.png, args.png + ".json", args.out, args.title)
    except PictureError as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
