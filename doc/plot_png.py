"""Small PNG plots for the datasheet: one look for every curve, a palette PNG, and a size bar.

Every PNG that the datasheet shows stays under LIMIT_BYTES: a plot is drawn small (width in
inches at DPI), turned into a palette image of at most COLOURS colours and written with zlib's
best compression; a file that still exceeds the bar is refused (PlotError) and not written.
"""

import io
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402  (matplotlib's own dependency)

LIMIT_BYTES = 60_000     # each PNG of the datasheet is under 60 kB
DPI = 90
COLOURS = 128
PNG_MAGIC = b"\x89PNG\r\n\x1a\n"


class PlotError(Exception):
    """A plot could not be written within the size bar, or a PNG input is missing or unfit."""


def figure(nrows=1, ncols=2, width=7.2, height=2.8):
    """A small figure with its axes; fonts sized for a page at DPI."""
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7, "axes.labelsize": 7,
                         "legend.fontsize": 6, "xtick.labelsize": 6, "ytick.labelsize": 6,
                         "lines.linewidth": 1.0})
    fig, axes = plt.subplots(nrows, ncols, figsize=(width, height), squeeze=False)
    return fig, axes


def encode(fig, dpi=DPI, colours=COLOURS):
    """The figure as palette PNG bytes (the figure is closed)."""
    buf = io.BytesIO()
    try:
        fig.savefig(buf, format="png", dpi=dpi)
    finally:
        plt.close(fig)
    buf.seek(0)
    img = Image.open(buf).convert("RGB").quantize(colors=colours,
                                                  method=Image.Quantize.MEDIANCUT)
    out = io.BytesIO()
    img.save(out, format="PNG", optimize=True)
    return out.getvalue()


def encode_checked(fig, path, limit=LIMIT_BYTES):
    """The figure's PNG bytes for path; PlotError if they exceed limit (nothing is written)."""
    data = encode(fig)
    if len(data) > limit:
        raise PlotError("%s: %d bytes, over the datasheet's bar of %d bytes for a PNG; not "
                        "written (draw it smaller)" % (path, len(data), limit))
    return data


def write(path, data):
    """Write PNG bytes to path through a temporary file. Returns the size in bytes."""
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "wb") as f:
        f.write(data)
    os.replace(tmp, path)
    return len(data)


def save(fig, path, limit=LIMIT_BYTES):
    """Write the figure to path as a small PNG; PlotError, and no file, if it exceeds limit.
    Returns the size in bytes."""
    return write(path, encode_checked(fig, path, limit))


def check(path, limit=LIMIT_BYTES):
    """An existing PNG that the datasheet shows: it must be a PNG and within limit. Returns its
    size in bytes."""
    if not os.path.isfile(path):
        raise PlotError("%s is missing" % path)
    size = os.path.getsize(path)
    with open(path, "rb") as f:
        head = f.read(len(PNG_MAGIC))
    if head != PNG_MAGIC:
        raise PlotError("%s is not a PNG file" % path)
    if size > limit:
        raise PlotError("%s: %d bytes, over the datasheet's bar of %d bytes for a PNG"
                        % (path, size, limit))
    return size
