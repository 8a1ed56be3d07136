# Shared plot helpers

import matplotlib; matplotlib.use("Agg")  # noqa: E702

import io

import matplotlib.pyplot as plt
from PIL import Image


class PlotError(Exception):
    pass


def save_png(figure, out, say):
    """Write the figure as an opaque RGB PNG, which keeps the file small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, facecolor="white")
    plt.close(figure)
    Image.open(buffer).convert("RGB").save(out, format="PNG", optimize=True)
    say(f"wrote {out}, {out.stat().st_size} bytes")
