#!/usr/bin/env python3
# DCO tuning plots

import matplotlib; matplotlib.use("Agg")  # noqa: E702

import argparse
import os
import pathlib
import sys

# Leave no bytecode cache beside the scripts
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matplotlib.pyplot as plt  # noqa: E402

from plot_common import PlotError, save_png  # noqa: E402

CHANNEL_HZ = 2.44e9
BAND_LOW_GHZ = 2.380
BAND_HIGH_GHZ = 2.500
CODES = 32
MID_FINE = 64
MID_BAND = 16
FINE_TOP = 127
CORNER_ORDER = ["ss_hot", "tt", "ff_cold"]


def say(message):
    print(f"plot_tuning: {message}", flush=True)


def read_table(path):
    """{(coarse, medium, fine_i, fine_p): GHz} from the bench's dco_tuning.txt."""
    columns = None
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            names = line[1:].split()
            if names[:1] == ["coarse"]:
                columns = names
            continue
        if columns != ["coarse", "medium", "fine_i", "fine_p", "offset_khz"]:
            raise PlotError(f"{path} line {number} comes before the '# coarse medium fine_i fine_p offset_khz' header")
        fields = line.split()
        if len(fields) != len(columns):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, {len(columns)} expected")
        try:
            codes = tuple(int(field) for field in fields[:4])
            offset_khz = float(fields[4])
        except ValueError:
            raise PlotError(f"{path} line {number} is garbled")
        frequency = (CHANNEL_HZ + offset_khz * 1e3) / 1e9
        if codes in table and table[codes] != frequency:
            raise PlotError(f"{path} line {number} repeats a code with another frequency")
        table[codes] = frequency
    if not table:
        raise PlotError(f"{path} holds no run")
    return table


def lookup(table, codes, path):
    if codes not in table:
        raise PlotError(f"{path} has no run at coarse {codes[0]} medium {codes[1]} fine_i {codes[2]} fine_p {codes[3]}")
    return table[codes]


def band_edges(table, path):
    mid = (MID_BAND, MID_BAND)
    return {
        "all_off": lookup(table, (0, 0, 0, 0), path),
        "all_on": lookup(table, (CODES - 1, CODES - 1, FINE_TOP, FINE_TOP), path),
        "fine_i": (lookup(table, mid + (FINE_TOP, MID_FINE), path), lookup(table, mid + (0, MID_FINE), path)),
        "fine_p": (lookup(table, mid + (MID_FINE, FINE_TOP), path), lookup(table, mid + (MID_FINE, 0), path)),
        "mid": lookup(table, mid + (MID_FINE, MID_FINE), path),
    }


def plot_grid(table, path, out):
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    colours = plt.get_cmap("viridis")
    axis.axhspan(BAND_LOW_GHZ, BAND_HIGH_GHZ, color="0.88", zorder=0, label="channels")
    mediums = list(range(CODES))
    for coarse in range(CODES):
        frequencies = [lookup(table, (coarse, medium, MID_FINE, MID_FINE), path) for medium in mediums]
        axis.plot(mediums, frequencies, color=colours(coarse / (CODES - 1)), linewidth=0.9)
    scale = plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, CODES - 1))
    figure.colorbar(scale, ax=axis, label="coarse code")
    axis.set_xlim(0, CODES - 1)
    axis.set_xlabel("medium code")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("fine_i and fine_p at 64, tail 8", fontsize=9)
    axis.legend(loc="upper right", fontsize=7, frameon=False)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    save_png(figure, out, say)


def plot_corners(edges, out):
    names = [name for name in CORNER_ORDER if name in edges] + sorted(set(edges) - set(CORNER_ORDER))
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.axvspan(BAND_LOW_GHZ, BAND_HIGH_GHZ, color="0.88", zorder=0, label="channels")
    for row, name in enumerate(names):
        edge = edges[name]
        axis.plot([edge["all_on"], edge["all_off"]], [row, row], color="tab:blue", linewidth=6,
                  solid_capstyle="butt", label="every bit on to every bit off" if row == 0 else None)
        axis.plot(edge["fine_i"], [row + 0.22] * 2, color="tab:orange", linewidth=4, solid_capstyle="butt",
                  label="fine_i range at coarse and medium 16" if row == 0 else None)
        axis.plot(edge["fine_p"], [row - 0.22] * 2, color="tab:green", linewidth=4, solid_capstyle="butt",
                  label="fine_p range at coarse and medium 16" if row == 0 else None)
        axis.annotate(f"{edge['all_on']:.3f}", (edge["all_on"], row), xytext=(-3, 0), textcoords="offset points",
                      ha="right", va="center", fontsize=7)
        axis.annotate(f"{edge['all_off']:.3f}", (edge["all_off"], row), xytext=(3, 0), textcoords="offset points",
                      ha="left", va="center", fontsize=7)
        span_i = (edge["fine_i"][1] - edge["fine_i"][0]) * 1e3
        span_p = (edge["fine_p"][1] - edge["fine_p"][0]) * 1e3
        axis.annotate(f"{span_i:.1f} MHz", (edge["fine_i"][1], row + 0.22), xytext=(3, 0),
                      textcoords="offset points", va="center", fontsize=6)
        axis.annotate(f"{span_p:.1f} MHz", (edge["fine_p"][1], row - 0.22), xytext=(3, 0),
                      textcoords="offset points", va="center", fontsize=6)
    low = min(edge["all_on"] for edge in edges.values())
    high = max(edge["all_off"] for edge in edges.values())
    margin = 0.12 * (high - low)
    axis.set_xlim(low - margin, high + margin)
    axis.set_ylim(-0.7, len(names) - 0.3 + 0.6)
    axis.set_yticks(range(len(names)))
    axis.set_yticklabels(names)
    axis.set_xlabel("frequency (GHz)")
    axis.legend(loc="upper left", fontsize=7, frameon=False)
    axis.grid(True, axis="x", linewidth=0.3)
    figure.tight_layout()
    save_png(figure, out, say)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the DCO tuning curves and band edges")
    parser.add_argument("tables", nargs="+", metavar="CORNER=TABLE",
                        help="dco_tuning.txt of each corner; tt must hold every coarse and medium code")
    parser.add_argument("--grid-out", type=pathlib.Path, default=pathlib.Path("doc/tuning_tt.png"))
    parser.add_argument("--corners-out", type=pathlib.Path, default=pathlib.Path("doc/tuning_corners.png"))
    args = parser.parse_args(argv)

    # Read each corner's table
    tables = {}
    for item in args.tables:
        corner, separator, name = item.partition("=")
        if not separator or not corner or not name:
            raise PlotError(f"'{item}' is not CORNER=TABLE")
        path = pathlib.Path(name)
        tables[corner] = (read_table(path), path)
        say(f"{len(tables[corner][0])} runs at {corner} from {path}")
    if "tt" not in tables:
        raise PlotError("no table for tt, whose grid is plotted")

    edges = {corner: band_edges(table, path) for corner, (table, path) in tables.items()}
    for corner, edge in edges.items():
        say(f"{corner}: {edge['all_on']:.4f} to {edge['all_off']:.4f} GHz, fine_i "
            f"{(edge['fine_i'][1] - edge['fine_i'][0]) * 1e3:.2f} MHz at coarse and medium {MID_BAND}")
    plot_grid(*tables["tt"], args.grid_out)
    plot_corners(edges, args.corners_out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError) as error:
        print(f"plot_tuning: error: {error}", file=sys.stderr)
        sys.exit(1)
