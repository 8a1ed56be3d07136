# Closed-loop figures

import math
import re

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class FigureError(Exception):
    pass


def read_figures(text, names):
    """Return the named figures printed as 'name = number'. A missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FigureError(f"garbled figure line: {line.strip()}")
            if not math.isfinite(value):
                raise FigureError(f"figure {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("missing figures: " + ", ".join(missing))
    return found


def read_cycle_log(text, expected=None):
    """Read the logic's per-cycle log: cycle, phe (CKVD2 periods), lock, fine_i, fine_p, tdc code, phv."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise FigureError(f"cycle log line {number} has {len(fields)} fields")
        try:
            cycle, lock, fine_i, fine_p, code, phv = (int(fields[i]) for i in (0, 2, 3, 4, 5, 6))
            phe = float(fields[1])
        except ValueError:
            raise FigureError(f"cycle log line {number} is garbled")
        rows.append({"cycle": cycle, "phe": phe, "lock": lock, "fine_i": fine_i,
                     "fine_p": fine_p, "code": code, "phv": phv})
    if not rows:
        raise FigureError("cycle log is empty")
    for before, after in zip(rows, rows[1:]):
        if after["cycle"] != before["cycle"] + 1:
            raise FigureError(f"cycle log skips from {before['cycle']} to {after['cycle']}")
    if expected is not None and len(rows) < expected:
        raise FigureError(f"cycle log has {len(rows)} cycles, {expected} expected")
    return rows


def settle_result(rows, step_cycles, fref_hz, count_right, lock_pin_high, limit_khz, window=32):
    """Locked when every cycle came, the lock pin is high at the end, and over the last window
    cycles |PHE| stays within one TDC step and the frequency error within limit_khz."""
    if len(rows) < window:
        raise FigureError(f"{len(rows)} cycles, fewer than the {window}-cycle window")
    tail = rows[-window:]
    worst = max(abs(row["phe"]) for row in tail)
    frequency_khz = frequency_error_khz([row["phe"] for row in tail], fref_hz)
    codes_spanned = len({row["code"] for row in tail})
    locked = int(count_right and lock_pin_high and rows[-1]["lock"] == 1 and worst <= step_cycles
                 and abs(frequency_khz) <= limit_khz)
    lock_cycle = None
    for index, row in enumerate(rows):
        if all(later["lock"] == 1 for later in rows[index:]):
            lock_cycle = row["cycle"]
            break
    return {"locked": locked, "residual_steps": worst / step_cycles, "frequency_khz": frequency_khz,
            "codes_spanned": codes_spanned, "lock_cycle": lock_cycle}


def frequency_error_khz(phes, fref_hz):
    """DCO frequency error from the least-squares slope of PHE (CKVD2 periods) over the cycles.
    A rising PHE is a late, slow DCO, so the error is negative."""
    count = len(phes)
    if count < 2:
        raise FigureError("a frequency error needs at least two cycles")
    mean_index = (count - 1) / 2
    mean_phe = sum(phes) / count
    slope = (sum((index - mean_index) * (phe - mean_phe) for index, phe in enumerate(phes))
             / sum((index - mean_index) ** 2 for index in range(count)))
    return -slope * fref_hz * 2 / 1e3


def transistor_result(rows, step_cycles, planted_steps, cycles=10):
    """Right count in every cycle, a first PHE within one step of the planted lateness,
    a first correction of the right sign, and an error that falls over the cycles."""
    if len(rows) < cycles:
        raise FigureError(f"{len(rows)} cycles, {cycles} expected")
    rows = rows[:cycles]
    count_errors = sum(1 for row in rows if abs(row["phe"]) >= 0.5)
    first = rows[0]
    first_steps = first["phe"] / step_cycles
    planted_right = abs(first_steps - planted_steps) <= 1.0
    # A late DCO (PHE > 0) must lower fine_p, which raises the frequency
    second = rows[1]
    sign_right = int((first["phe"] > 0 and second["fine_p"] < 64)
                     or (first["phe"] < 0 and second["fine_p"] > 64))
    last = sum(abs(row["phe"]) for row in rows[-3:]) / 3
    error_falls = int(last < abs(first["phe"]) - 0.5 * step_cycles)
    locked = int(count_errors == 0 and planted_right and sign_right == 1 and error_falls == 1)
    return {"locked": locked, "count_errors": count_errors, "correction_sign_right": sign_right,
            "first_phe_steps": first_steps, "error_falls": error_falls}


def planted_lateness(intervals, rows, first, step_s, step_cycles, last=4):
    """The acquiring cycle's lateness in TDC steps on the logic's own PHE scale:
    its START to CKVD2_S interval less the mean interval of the last cycles,
    plus their mean PHE. The logic adds the DTC's dither back into PHE, so the
    interval at which PHE is zero is read from the run, not from the TDC bench.
    intervals are (cycle, start, interval) and rows the trace from cycle 0."""
    by_cycle = {cycle: interval for cycle, _, interval in intervals if interval >= 0}
    tail = list(range(len(rows) - last, len(rows)))
    needed = [first] + tail
    missing = [cycle for cycle in needed if cycle not in by_cycle]
    if tail[0] <= first or missing:
        raise FigureError(f"no interval for cycles {missing or needed} of the planted lateness")
    lock_interval = sum(by_cycle[cycle] for cycle in tail) / last
    lock_phe = sum(rows[cycle]["phe"] for cycle in tail) / last
    return (by_cycle[first] - lock_interval) / step_s + lock_phe / step_cycles


def read_intervals(text):
    """Read the run's START to CKVD2_S intervals: cycle, START time and interval (s)."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise FigureError(f"intervals line {number} has {len(fields)} fields")
        try:
            rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
        except ValueError:
            raise FigureError(f"intervals line {number} is garbled")
    if not rows:
        raise FigureError("no intervals")
    return rows


def compare_runs(reference, test, step_cycles, first, last):
    """Compare two runs cycle by cycle from cycle first to last, each given as
    (intervals, cycle rows). The intervals agree once their mean offset is removed."""
    cycles = list(range(first, last + 1))
    intervals = []
    for run in (reference, test):
        # A negative interval marks a START edge with no CKVD2_S after it
        by_cycle = {cycle: interval for cycle, _, interval in run[0] if interval >= 0}
        missing = [cycle for cycle in cycles if cycle not in by_cycle]
        if missing or len(run[1]) <= last:
            raise FigureError(f"a run lacks cycles {missing or [last]} of the comparison")
        intervals.append([by_cycle[cycle] for cycle in cycles])
    differences = [test_value - reference_value for reference_value, test_value in zip(*intervals)]
    offset = sum(differences) / len(differences)
    interval_error = max(abs(difference - offset) for difference in differences)
    phe_error = max(abs(test[1][cycle]["phe"] - reference[1][cycle]["phe"]) for cycle in cycles)
    return {"cycles": len(cycles), "offset_s": offset, "interval_error_s": interval_error,
            "phe_error_steps": phe_error / step_cycles}
