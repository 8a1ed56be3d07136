#!/usr/bin/env python3
# Phase noise plot

import matplotlib; matplotlib.use("Agg")  # noqa: E702

import argparse
import os
import math
import pathlib
import sys

# Leave no bytecode cache beside the scripts
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matplotlib.pyplot as plt  # noqa: E402

from plot_common import PlotError, save_png  # noqa: E402

LOW_HZ = 1e4
HIGH_HZ = 1e7
STYLES = {
    "total": {"color": "black", "linewidth": 1.8},
    "dco": {"color": "tab:blue"},
    "dtc": {"color": "tab:orange"},
    "tdc": {"color": "tab:green"},
    "quantisation": {"color": "tab:purple"},
}


def say(message):
    print(f"plot_noise: {message}", flush=True)


def read_spectrum(path):
    """Columns by the '# frequency_hz ...' header, each a list of dBc/Hz by offset."""
    columns = None
    table = None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("#"):
            names = line[1:].split()
            if names and names[0] == "frequency_hz":
                if columns:
                    raise PlotError(f"{path} line {number} is a second header")
                columns = names
                table = {name: [] for name in columns}
            continue
        if columns is None:
            raise PlotError(f"{path} line {number} comes before the '# frequency_hz ...' header")
        fields = line.split()
        if len(fields) != len(columns):
            raise PlotError(f"{path} line {number} has {len(fields)} fields, {len(columns)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path} line {number} is garbled")
        if not all(math.isfinite(value) for value in values) or values[0] <= 0:
            raise PlotError(f"{path} line {number} holds a value that cannot be plotted")
        for name, value in zip(columns, values):
            table[name].append(value)
    if columns is None:
        raise PlotError(f"{path} has no '# frequency_hz ...' header")
    if "total" not in columns or not table["frequency_hz"]:
        raise PlotError(f"{path} holds no total column or no row")
    offsets = table["frequency_hz"]
    if any(after <= before for before, after in zip(offsets, offsets[1:])):
        raise PlotError(f"{path} does not rise in frequency")
    if sum(LOW_HZ <= offset <= HIGH_HZ for offset in offsets) < 2:
        raise PlotError(f"{path} has fewer than two offsets in {LOW_HZ:g} to {HIGH_HZ:g} Hz")
    return table


def plot(spectrum, out, title):
    offsets = spectrum["frequency_hz"]
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, values in spectrum.items():
        if name == "frequency_hz":
            continue
        axis.semilogx(offsets, values, label=name, **({"linewidth": 1} | STYLES.get(name, {})))
    axis.set_xlim(LOW_HZ, HIGH_HZ)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("phase noise (dBc/Hz)")
    if title:
        axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, frameon=False)
    figure.tight_layout()
    save_png(figure, out, say)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the phase noise of each source against offset frequency")
    parser.add_argument("spectrum", type=pathlib.Path, help="text file with a '# frequency_hz total dco ...' header")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/phase_noise_tt.png"))
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    spectrum = read_spectrum(args.spectrum)
    say(f"{len(spectrum['frequency_hz'])} offsets and {len(spectrum) - 1} columns from {args.spectrum}")
    plot(spectrum, args.out, args.title)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, OSError) as error:
        print(f"plot_noise: error: {error}", file=sys.stderr)
        sys.exit(1)
