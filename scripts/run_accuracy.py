#!/usr/bin/env python3
# Closed-loop run accuracy against a 1 ps step

import argparse
import os
import pathlib
import subprocess
import sys

sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_figures as figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
# FREF edge whose cycle the logic acquires (scripts/closed_loop.py)
ACQUIRE_CYCLE = 5
FIRST_CKR_EDGE = 1
CYCLES_PAST = 5
INTERVAL_LIMIT_PS = 0.2
PHE_LIMIT_STEPS = 1.0
MODES = ("settle", "transistor")


def say(message):
    print(f"run_accuracy: {message}", flush=True)


def start(benches, step_ps, out, params=None):
    """Start runs at one step through signoff, from their start to past the compared
    cycles. sim/accuracy.toml is signoff/haisnap.toml with longer time-outs and the
    benches that take an earlier run's parameter file."""
    command = ["signoff", "sim", "sim/accuracy.toml", *benches, "--corner", "tt", "--out", str(out),
               "-j", str(len(benches)), "-D", f"max_step={step_ps}", "-D", f"cycles={CYCLES_PAST + 1}"]
    if params:
        command += ["-D", f"params={params}"]
    say(" ".join(command))
    log = open(out.with_suffix(".log"), "w")
    return subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)


def wait(processes):
    for process in processes:
        process.wait()


def run_folder(out, bench, mode):
    """signoff sim exits 1 for these runs, because a part run prints no row
    figures, so each run's own log must show that it reached its end."""
    log = out / "spec" / bench / "tt" / "command.log"
    if not log.is_file():
        raise figures.FigureError(f"{log} is missing")
    text = log.read_text()
    if f"part run of {CYCLES_PAST + 1} cycles past acquisition" not in text:
        last = text.strip().splitlines()[-1:] or ["(empty)"]
        raise figures.FigureError(f"the {bench} run in {out} did not reach its end: {last[0]}")
    return out / "spec" / bench / "tt" / mode


def read_run(folder):
    """Intervals, the logic's rows by FREF edge (None before the first CKR is due), the
    blocks' transfer, and the TDC step in CKVD2 periods and in s."""
    intervals = figures.read_intervals((folder / "intervals.txt").read_text())
    rows = figures.read_cycle_log((folder / "loop_trace.txt").read_text())
    # The trace's first line is d_cosim's start, with no CKR edge behind it
    falls = round(figures.read_figures((folder / "run.log").read_text(), ["ckr_falls"])["ckr_falls"])
    extra = len(rows) - falls
    if extra not in (0, 1):
        raise figures.FigureError(f"{len(rows)} trace lines against {falls} falling CKR edges")
    rows = [None] * FIRST_CKR_EDGE + rows[extra:]
    transfer = figures.read_transfer((folder / "transfer.txt").read_text())
    presets = dict(line.split()[::-1] for line in (folder / "loop_presets.txt").read_text().splitlines())
    step_cycles = int(presets["tdc_gain"]) / 65536.0
    period_v = figures.read_params((folder / "loop.param").read_text())["period_v"]
    return {"intervals": intervals, "rows": rows, "transfer": transfer, "step_cycles": step_cycles,
            "step_s": step_cycles * period_v}


def print_cycles(mode, reference, test):
    """Each compared cycle, intervals in ps and PHE in TDC steps of the 1 ps run."""
    print(f"{mode}: cycle, interval at 1 ps and at 8 ps (ps), PHE at 1 ps and at 8 ps (steps)")
    for cycle in range(ACQUIRE_CYCLE, ACQUIRE_CYCLE + CYCLES_PAST + 1):
        values = [next(interval for number, _, interval in run["intervals"] if number == cycle) * 1e12
                  for run in (reference, test)]
        steps = [run["rows"][cycle]["phe"] / reference["step_cycles"] for run in (reference, test)]
        print(f"{mode}: {cycle} {values[0]:.2f} {values[1]:.2f} {steps[0]:.2f} {steps[1]:.2f}")


def compare_settle(reference, test):
    """Both settling runs see the same stand-ins, so their cycles must agree."""
    result = figures.compare_runs((reference["intervals"], reference["rows"]),
                                  (test["intervals"], test["rows"]), reference["step_cycles"],
                                  ACQUIRE_CYCLE, ACQUIRE_CYCLE + CYCLES_PAST)
    print_cycles("settle", reference, test)
    good = (result["cycles"] >= CYCLES_PAST + 1 and result["interval_error_s"] * 1e12 <= INTERVAL_LIMIT_PS
            and result["phe_error_steps"] <= PHE_LIMIT_STEPS)
    print(f"settle: {result['cycles']} cycles, mean offset {result['offset_s'] * 1e12:.3f} ps, "
          f"largest interval error {result['interval_error_s'] * 1e12:.3f} ps (limit {INTERVAL_LIMIT_PS}), "
          f"largest PHE error {result['phe_error_steps']:.2f} steps (limit {PHE_LIMIT_STEPS}): "
          f"{'within' if good else 'OUTSIDE'}")
    return good


def compare_transistor(reference, test):
    """The transistor runs drift apart with the DCO's step-dependent frequency, so they
    are compared on the blocks' transfer inside each run."""
    result = figures.compare_transfer(reference["transfer"], test["transfer"], reference["step_s"],
                                      ACQUIRE_CYCLE, ACQUIRE_CYCLE + CYCLES_PAST)
    print("transistor: cycle, DTC code, DTC delay (ps), interval (ps), TDC code, CKR after CKVD2 (ps), "
          "at 1 ps then at 8 ps")
    for cycle in range(ACQUIRE_CYCLE, ACQUIRE_CYCLE + CYCLES_PAST + 1):
        fields = []
        for run in (reference, test):
            row = next(row for row in run["transfer"] if row["cycle"] == cycle)
            fields.append(f"{row['cells']}/{row['fine']} {row['dtc_delay'] * 1e12:.2f} "
                          f"{row['interval'] * 1e12:.2f} {row['code']} {row['ckr_delay'] * 1e12:.2f}")
        print(f"transistor: {cycle} {fields[0]} | {fields[1]}")
    good = (result["cycles"] >= CYCLES_PAST + 1 and result["dtc_error_s"] * 1e12 <= INTERVAL_LIMIT_PS
            and result["ckr_error_s"] * 1e12 <= INTERVAL_LIMIT_PS and result["tdc_code_error"] <= PHE_LIMIT_STEPS)
    print(f"transistor: {result['cycles']} cycles, DTC delay error {result['dtc_error_s'] * 1e12:.3f} ps over "
          f"{result['dtc_matched']} cycles of a shared code, CKR error {result['ckr_error_s'] * 1e12:.3f} ps "
          f"(limit {INTERVAL_LIMIT_PS}), TDC code error {result['tdc_code_error']:.2f} steps "
          f"(limit {PHE_LIMIT_STEPS}): {'within' if good else 'OUTSIDE'}")
    return good


def main():
    parser = argparse.ArgumentParser(description="compare the closed-loop runs with 1 ps runs")
    parser.add_argument("--out", default="build/accuracy")
    parser.add_argument("--compare-only", action="store_true",
                        help="compare the runs already in --out without running them again")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)

    # Both runs at the CI settings, fitted at 8 ps
    coarse = out / "step_8ps"
    if not args.compare_only:
        wait([start(list(MODES), 8, coarse)])
    folders = {(mode, 8): run_folder(coarse, mode, mode) for mode in MODES}

    # Both again at 1 ps on the same parameter files, side by side
    fine = {mode: out / f"{mode}_1ps" for mode in MODES}
    if not args.compare_only:
        wait([start([f"{mode}_step"], 1, fine[mode], folders[(mode, 8)] / "loop.param") for mode in MODES])
    for mode in MODES:
        folders[(mode, 1)] = run_folder(fine[mode], f"{mode}_step", mode)

    # Compare
    runs = {key: read_run(folder) for key, folder in folders.items()}
    good = compare_settle(runs[("settle", 1)], runs[("settle", 8)])
    good &= compare_transistor(runs[("transistor", 1)], runs[("transistor", 8)])
    return 0 if good else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, figures.FigureError) as error:
        print(f"run_accuracy: error: {error}", file=sys.stderr)
        sys.exit(1)
