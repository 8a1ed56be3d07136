#!/usr/bin/env python3
# Closed-loop run accuracy against a 1 ps step

import argparse
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_figures as figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
# FREF edge whose cycle the logic acquires (scripts/closed_loop.py)
ACQUIRE_CYCLE = 5
CYCLES_PAST = 5
INTERVAL_LIMIT_PS = 0.2
PHE_LIMIT_STEPS = 1.0


def say(message):
    print(f"run_accuracy: {message}", flush=True)


def start(step_ps, out):
    """Start both runs at one step through signoff, from their start to past the
    compared cycles. In one signoff run they share the block benches that fit them.
    signoff/accuracy.toml is signoff/haisnap.toml with longer time-outs."""
    command = ["signoff", "sim", "signoff/accuracy.toml", "settle", "transistor", "--corner", "tt",
               "--out", str(out), "-j", "2", "-D", f"max_step={step_ps}", "-D", f"cycles={CYCLES_PAST + 1}"]
    say(" ".join(command))
    log = open(out.with_suffix(".log"), "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def check_run(out, mode):
    """signoff sim exits 1 for these runs, because a part run prints no row
    figures, so each run's own log must show that it reached its end."""
    log = out / "spec" / mode / "tt" / "command.log"
    if not log.is_file():
        raise figures.FigureError(f"{log} is missing")
    text = log.read_text()
    if f"part run of {CYCLES_PAST + 1} cycles past acquisition" not in text:
        last = text.strip().splitlines()[-1:] or ["(empty)"]
        raise figures.FigureError(f"the {mode} run in {out} did not reach its end: {last[0]}")


def read_run(out, mode):
    folder = out / "spec" / mode / "tt" / mode
    intervals = figures.read_intervals((folder / "intervals.txt").read_text())
    rows = figures.read_cycle_log((folder / "loop_trace.txt").read_text())
    # The trace's first line is d_cosim's start, with no CKR edge behind it
    falls = figures.read_figures((folder / "run.log").read_text(), ["ckr_falls"])["ckr_falls"]
    extra = len(rows) - int(falls)
    if extra not in (0, 1):
        raise figures.FigureError(f"{len(rows)} trace lines against {int(falls)} falling CKR edges")
    rows = rows[extra:]
    presets = dict(line.split()[::-1] for line in (folder / "loop_presets.txt").read_text().splitlines())
    return intervals, rows, int(presets["tdc_gain"]) / 65536.0


def main():
    parser = argparse.ArgumentParser(description="compare the closed-loop runs with 1 ps runs")
    parser.add_argument("--out", default="build/accuracy")
    parser.add_argument("--compare-only", action="store_true",
                        help="compare the runs already in --out without running them again")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # Run both modes at the CI settings and at 1 ps, side by side. The settling run
    # keeps its windows around the FREF edges and their 40 ps quiet step at both:
    # with 1 ps over the whole period it takes about 25 times the time points.
    folders = {step: out / f"step_{step}ps" for step in (8, 1)}
    if not args.compare_only:
        processes = {step: start(step, folder) for step, folder in folders.items()}
        for process in processes.values():
            process.wait()
    for folder in folders.values():
        for mode in ("settle", "transistor"):
            check_run(folder, mode)
    runs = {(mode, step): folder for step, folder in folders.items() for mode in ("settle", "transistor")}

    # Compare each cycle's START to CKVD2_S interval and PHE
    status = 0
    for mode in ("settle", "transistor"):
        reference = read_run(runs[(mode, 1)], mode)
        test = read_run(runs[(mode, 8)], mode)
        result = figures.compare_runs(reference[:2], test[:2], reference[2],
                                      ACQUIRE_CYCLE, ACQUIRE_CYCLE + CYCLES_PAST)
        # each compared cycle, intervals in ps and PHE in TDC steps of the 1 ps run
        print(f"{mode}: cycle, interval at 1 ps and at 8 ps (ps), PHE at 1 ps and at 8 ps (steps)")
        for cycle in range(ACQUIRE_CYCLE, ACQUIRE_CYCLE + CYCLES_PAST + 1):
            values = [next(interval for number, _, interval in run[0] if number == cycle) * 1e12
                      for run in (reference, test)]
            steps = [run[1][cycle]["phe"] / reference[2] for run in (reference, test)]
            print(f"{mode}: {cycle} {values[0]:.2f} {values[1]:.2f} {steps[0]:.2f} {steps[1]:.2f}")
        if result["cycles"] < CYCLES_PAST + 1:
            say(f"error: {mode} compared {result['cycles']} cycles, fewer than acquisition and {CYCLES_PAST} more")
            status = 1
        good = (result["interval_error_s"] * 1e12 <= INTERVAL_LIMIT_PS
                and result["phe_error_steps"] <= PHE_LIMIT_STEPS)
        print(f"{mode}: {result['cycles']} cycles, mean offset {result['offset_s'] * 1e12:.3f} ps, "
              f"largest interval error {result['interval_error_s'] * 1e12:.3f} ps "
              f"(limit {INTERVAL_LIMIT_PS}), largest PHE error {result['phe_error_steps']:.2f} steps "
              f"(limit {PHE_LIMIT_STEPS}): {'within' if good else 'OUTSIDE'}")
        status |= 0 if good else 1
    return status


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, figures.FigureError) as error:
        print(f"run_accuracy: error: {error}", file=sys.stderr)
        sys.exit(1)
