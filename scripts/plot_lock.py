#!/usr/bin/env python3
# Lock transient plot

import matplotlib; matplotlib.use("Agg")  # noqa: E702

import argparse
import math
import os
import pathlib
import sys

# Leave no bytecode cache beside the scripts
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import matplotlib.pyplot as plt  # noqa: E402
from plot_common import PlotError, save_png  # noqa: E402

import loop_figures as figures  # noqa: E402

FCW_FRACTION_BITS = 19
TDC_GAIN_SCALE = 65536.0


def say(message):
    print(f"plot_lock: {message}", flush=True)


def find_run(folder, corner):
    """The folder that holds the settling run's loop_trace.txt: the run itself, or a signoff output above it."""
    for place in (folder, folder / "settle", folder / "spec" / "settle" / corner / "settle"):
        if (place / "loop_trace.txt").is_file():
            return place
    raise PlotError(f"no loop_trace.txt in {folder}, its settle folder or spec/settle/{corner}/settle")


def read_presets(path):
    presets = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise PlotError(f"{path} line {number} has {len(fields)} fields")
        try:
            presets[fields[1]] = int(fields[0])
        except ValueError:
            raise PlotError(f"{path} line {number} is garbled")
    return presets


def read_phase_errors(path):
    """Cycle and the run's DCO phase error (s), positive when late, from the model comparison."""
    errors = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise PlotError(f"{path} line {number} has {len(fields)} fields")
        try:
            errors[int(fields[0])] = float(fields[1])
        except ValueError:
            raise PlotError(f"{path} line {number} is garbled")
    if not errors:
        raise PlotError(f"{path} holds no cycle")
    return errors


def code_frequency(params, fine_i, fine_p):
    capacitance = params["c_base"] + fine_i * params["c_fine_i"] + fine_p * params["c_fine_p"]
    return 1 / (2 * math.pi * math.sqrt(params["l_eff"] * capacitance))


def plot(run, out):
    params = figures.read_params((run / "loop.param").read_text())
    presets = read_presets(run / "loop_presets.txt")
    rows = figures.read_cycle_log((run / "loop_trace.txt").read_text())
    for name in ("c_base", "c_fine_i", "c_fine_p", "l_eff", "fref_hz", "t_fref", "acquire_edge"):
        if name not in params:
            raise PlotError(f"{run / 'loop.param'} has no {name}")
    for name in ("fcw_int", "fcw_frac", "tdc_gain"):
        if name not in presets:
            raise PlotError(f"{run / 'loop_presets.txt'} has no {name}")
    say(f"{len(rows)} cycles from {run}")

    # Target from the FCW, CKVD2 being half the DCO
    fref = params["fref_hz"]
    fcw = presets["fcw_int"] + presets["fcw_frac"] / 2 ** FCW_FRACTION_BITS
    target = 2 * fref * fcw
    step_cycles = presets["tdc_gain"] / TDC_GAIN_SCALE
    acquire = params["acquire_edge"]

    def microseconds(cycle):
        return (params["t_fref"] + cycle / fref) * 1e6

    # Frequency set by each cycle's codes
    # Cycle 0 is the trace line of the logic's start, before any code was driven.
    coded = [row for row in rows if row["cycle"] > 0]
    code_times = [microseconds(row["cycle"]) for row in coded]
    code_error = [(code_frequency(params, row["fine_i"], row["fine_p"]) - target) / 1e3 for row in coded]

    # Mean frequency over each cycle, from the run's own phase error
    measured = None
    record = run / "model" / "run_phase_error.txt"
    if record.is_file():
        errors = read_phase_errors(record)
        cycles = sorted(cycle for cycle in errors if cycle - 1 in errors)
        measured = ([microseconds(cycle - 0.5) for cycle in cycles],
                    [-target * (errors[cycle] - errors[cycle - 1]) * fref / 1e3 for cycle in cycles])
        say(f"mean frequency of {len(cycles)} cycles from {record}")
    else:
        say(f"no {record}, so the codes alone give the frequency")

    # Phase error from the acquiring cycle on
    # Before it the logic's PHE holds the start-up count, not a phase error.
    locked = [row for row in rows if row["cycle"] >= acquire]
    phe_times = [microseconds(row["cycle"]) for row in locked]
    phe_steps = [row["phe"] / step_cycles for row in locked]

    # Lock point, the first cycle after which the lock flag stays high
    lock_cycle = None
    for index, row in enumerate(rows):
        if all(later["lock"] == 1 for later in rows[index:]):
            lock_cycle = row["cycle"]
            break

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    top.step(code_times, code_error, where="post", color="tab:blue", linewidth=1, label="set by the codes")
    if measured:
        top.plot(*measured, ".", color="tab:orange", markersize=3, label="mean over the cycle, from the run's edges")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("DCO error (kHz)")
    top.legend(loc="upper right", fontsize=7, frameon=False)

    bottom.plot(phe_times, phe_steps, ".-", color="tab:blue", linewidth=0.8, markersize=3)
    for level in (-1, 1):
        bottom.axhline(level, color="grey", linewidth=0.5, linestyle=":")
    bottom.set_ylabel("PHE (TDC steps)")
    bottom.set_xlabel("time (us)")

    for axis in (top, bottom):
        axis.axvline(microseconds(acquire), color="tab:green", linewidth=0.8, linestyle="--")
        if lock_cycle is not None:
            axis.axvline(microseconds(lock_cycle), color="tab:red", linewidth=0.8, linestyle="--")
        axis.grid(True, linewidth=0.3)
    top.text(microseconds(acquire), 1.02, " acquisition, 20 ps step", transform=top.get_xaxis_transform(),
             fontsize=7, color="tab:green")
    if lock_cycle is not None:
        top.text(microseconds(lock_cycle), 1.02, " lock", transform=top.get_xaxis_transform(),
                 fontsize=7, color="tab:red")
        say(f"lock at cycle {lock_cycle}, {microseconds(lock_cycle):.3f} us")
    else:
        say("the lock flag never stays high, so no lock point is marked")

    figure.tight_layout()
    save_png(figure, out, say)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the DCO frequency error and PHE of a settling run")
    parser.add_argument("run", type=pathlib.Path, help="the settling run, or the signoff output folder above it")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc/lock_tt.png"))
    args = parser.parse_args(argv)
    plot(find_run(args.run, args.corner), args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, figures.FigureError, OSError) as error:
        print(f"plot_lock: error: {error}", file=sys.stderr)
        sys.exit(1)
