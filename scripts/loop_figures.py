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


TRACE_COLUMNS = ["cycle", "phe_cycles", "lock", "fine_i", "fine_p", "tdc_ones", "phv"]


def read_cycle_log(text, expected=None):
    """Read the logic's per-cycle log: cycle, phe (CKVD2 periods), lock, fine_i, fine_p, tdc code,
    phv, and any further integer columns that its '# cycle ...' header names."""
    columns = TRACE_COLUMNS
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("# cycle"):
            columns = line[1:].split()
            if columns[:len(TRACE_COLUMNS)] != TRACE_COLUMNS:
                raise FigureError(f"cycle log header on line {number} does not start with the trace columns")
            continue
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise FigureError(f"cycle log line {number} has {len(fields)} fields, {len(columns)} expected")
        try:
            values = dict(zip(columns, fields))
            row = {name: int(values[name]) for name in columns if name != "phe_cycles"}
            row["phe"] = float(values["phe_cycles"])
        except ValueError:
            raise FigureError(f"cycle log line {number} is garbled")
        row["code"] = row.pop("tdc_ones")
        rows.append(row)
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


def read_references(text):
    """Read the run's edges of every reference cycle: cycle, CKR rises, CKVD2_S rises,
    CKVD2 rises since the last CKVD2_S (-1 where there is none) and PHV at the CKR (-1: none)."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 5:
            raise FigureError(f"references line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"references line {number} is garbled")
        if any(value != round(value) for value in values):
            raise FigureError(f"references line {number} holds a fractional count")
        cycle, ckr, snap, between, phv = (int(round(value)) for value in values)
        if ckr < 0 or snap < 0 or between < -1 or not -1 <= phv <= 63:
            raise FigureError(f"references line {number} is out of range")
        rows.append({"cycle": cycle, "ckr": ckr, "ckvd2_s": snap, "between": between, "phv": phv})
    if not rows:
        raise FigureError("no reference cycles")
    for before, after in zip(rows, rows[1:]):
        if after["cycle"] != before["cycle"] + 1:
            raise FigureError(f"references skip from cycle {before['cycle']} to {after['cycle']}")
    return rows


def reference_figures(rows, first_ckr, modulus=64):
    """Extra and missing CKR and CKVD2_S a reference cycle, and PHV errors. CKR is due once a
    cycle from cycle first_ckr on, and a CKR before it is extra. A PHV error is a cycle with one
    of each edge, after one that had one of each, whose PHV step differs from the CKVD2 rises
    counted between the two CKVD2_S edges."""
    due = [row["cycle"] >= first_ckr for row in rows]
    clean = [row["ckr"] == 1 and row["ckvd2_s"] == 1 and ready for row, ready in zip(rows, due)]
    phv_errors = 0
    for index in range(1, len(rows)):
        if not (clean[index] and clean[index - 1]):
            continue
        row, last = rows[index], rows[index - 1]
        if row["between"] < 0:
            raise FigureError(f"cycle {row['cycle']} has no CKVD2 count")
        if (row["phv"] - last["phv"]) % modulus != row["between"] % modulus:
            phv_errors += 1
    return {
        "extra_ckr": sum(max(row["ckr"] - ready, 0) for row, ready in zip(rows, due)),
        "missing_ckr": sum(1 for row, ready in zip(rows, due) if ready and row["ckr"] == 0),
        "extra_ckvd2_s": sum(max(row["ckvd2_s"] - 1, 0) for row in rows),
        "missing_ckvd2_s": sum(1 for row in rows if row["ckvd2_s"] == 0),
        "phv_errors": phv_errors,
    }


def placement(intervals, cycle, aim_s):
    """The placed cycle's START to CKVD2_S interval against the placement's aim, in ps."""
    found = [interval for number, _, interval in intervals if number == cycle]
    if len(found) != 1 or found[0] < 0:
        raise FigureError(f"no single interval for the placed cycle {cycle}")
    return {"aim_ps": aim_s * 1e12, "result_ps": found[0] * 1e12,
            "error_ps": (found[0] - aim_s) * 1e12}


TRANSFER_FIELDS = ("cycle", "cells", "fine", "dtc_delay", "interval", "code", "ckr_delay")


def read_transfer(text):
    """Read the blocks' transfer of every cycle: cycle, DTC cells and fine code, DTC delay (s),
    START to CKVD2_S interval (s), TDC code, and CKR after its CKVD2 rise (s)."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != len(TRANSFER_FIELDS):
            raise FigureError(f"transfer line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise FigureError(f"transfer line {number} is garbled")
        row = dict(zip(TRANSFER_FIELDS, values))
        for name in ("cycle", "cells", "fine", "code"):
            if row[name] != round(row[name]) or row[name] < 0:
                raise FigureError(f"transfer line {number} holds a bad {name}")
            row[name] = int(round(row[name]))
        if row["code"] > 8 or min(row["dtc_delay"], row["interval"], row["ckr_delay"]) <= 0:
            raise FigureError(f"transfer line {number} is out of range")
        rows.append(row)
    if not rows:
        raise FigureError("no transfer lines")
    return rows


def compare_transfer(reference, test, step_s, first, last):
    """Compare the blocks' transfer inside two runs over cycles first to last.
    DTC delay: each cycle against the reference cycle of the same code. TDC code: each
    cycle's code against the reference's staircase, code = interval / step + offset, with the
    offset fitted to the reference's unsaturated cycles, and the error is how far the code lies
    outside its bin. CKR after its CKVD2 rise: each cycle against the same cycle of the
    reference, once their mean offset is removed. Errors in s and in codes."""
    pick = [row for row in test if first <= row["cycle"] <= last]
    base = [row for row in reference if first <= row["cycle"] <= last]
    cycles = list(range(first, last + 1))
    for rows in (pick, base):
        missing = sorted(set(cycles) - {row["cycle"] for row in rows})
        if missing:
            raise FigureError(f"a run lacks the transfer of cycles {missing}")
    delays = {}
    for row in reference:
        delays.setdefault((row["cells"], row["fine"]), []).append(row["dtc_delay"])
    dtc_errors = []
    for row in pick:
        known = delays.get((row["cells"], row["fine"]))
        if known:
            dtc_errors.append(abs(row["dtc_delay"] - sum(known) / len(known)))
    if not dtc_errors:
        raise FigureError("no DTC code of the compared cycles appears in the reference run")
    inside = [row for row in reference if 0 < row["code"] < 8]
    if not inside:
        raise FigureError("the reference run has no unsaturated TDC code")
    offset = sum(row["code"] + 0.5 - row["interval"] / step_s for row in inside) / len(inside)
    # how far each code lies outside the bin that the staircase gives its interval
    code_errors = [max(abs(row["code"] + 0.5 - min(max(row["interval"] / step_s + offset, 0.5), 8.5)) - 0.5, 0.0)
                   for row in pick]
    by_cycle = {row["cycle"]: row["ckr_delay"] for row in base}
    ckr_differences = [row["ckr_delay"] - by_cycle[row["cycle"]] for row in pick]
    ckr_offset = sum(ckr_differences) / len(ckr_differences)
    ckr_errors = [abs(difference - ckr_offset) for difference in ckr_differences]
    return {"cycles": len(pick), "dtc_matched": len(dtc_errors), "dtc_error_s": max(dtc_errors),
            "tdc_code_error": max(code_errors), "ckr_error_s": max(ckr_errors)}


PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$")


def read_params(text):
    """Read the '.param name = value' lines of a run's loop.param as numbers."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(".param"):
            continue
        match = PARAM_LINE.match(line)
        if not match:
            raise FigureError(f"loop.param line {number} is garbled")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FigureError(f"loop.param line {number} is garbled")
        params[match.group(1)] = int(value) if match.group(2).lstrip("-").isdigit() else value
    if not params:
        raise FigureError("loop.param holds no parameter")
    return params
