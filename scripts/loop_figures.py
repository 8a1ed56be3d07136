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


def settle_result(rows, step_cycles, window=32):
    """Locked when the flag is set at the end and |PHE| <= one TDC step over the last window cycles."""
    if len(rows) < window:
        raise FigureError(f"{len(rows)} cycles, fewer than the {window}-cycle window")
    tail = rows[-window:]
    worst = max(abs(row["phe"]) for row in tail)
    locked = int(rows[-1]["lock"] == 1 and worst <= step_cycles)
    lock_cycle = None
    for index, row in enumerate(rows):
        if all(later["lock"] == 1 for later in rows[index:]):
            lock_cycle = row["cycle"]
            break
    rms = math.sqrt(sum(row["phe"] ** 2 for row in tail) / window)
    return {"locked": locked, "residual_steps": worst / step_cycles,
            "residual_rms_steps": rms / step_cycles, "lock_cycle": lock_cycle}


def transistor_result(rows, step_cycles, cycles=10):
    """Right count in every cycle and a first correction of the right sign."""
    if len(rows) < cycles:
        raise FigureError(f"{len(rows)} cycles, {cycles} expected")
    rows = rows[:cycles]
    count_errors = sum(1 for row in rows if abs(row["phe"]) >= 0.5)
    first = rows[0]
    second = rows[1]
    if abs(first["phe"]) < step_cycles / 2:
        sign_right = 0
    else:
        # A late DCO (PHE > 0) must lower fine_p, which raises the frequency
        sign_right = int((first["phe"] > 0 and second["fine_p"] < 64)
                         or (first["phe"] < 0 and second["fine_p"] > 64))
    return {"locked": int(count_errors == 0 and sign_right == 1),
            "count_errors": count_errors, "correction_sign_right": sign_right,
            "first_phe_steps": first["phe"] / step_cycles}


DCO_FIGURES = (["f_all_off_ghz", "l_eff_nh", "c_fine_i_lsb_af", "c_fine_p_lsb_af"]
               + [f"c_coarse{bit}_ff" for bit in range(5)]
               + [f"c_medium{bit}_ff" for bit in range(5)])


def band_capacitance(dco, coarse, medium):
    """Differential tank capacitance (F) of a coarse and medium band, fine banks at 0."""
    inductance = dco["l_eff_nh"] * 1e-9
    base = 1.0 / ((2 * math.pi * dco["f_all_off_ghz"] * 1e9) ** 2 * inductance)
    for bit in range(5):
        if coarse >> bit & 1:
            base += dco[f"c_coarse{bit}_ff"] * 1e-15
        if medium >> bit & 1:
            base += dco[f"c_medium{bit}_ff"] * 1e-15
    return base


def lock_codes(dco, frequency, fine_p=64):
    """Coarse, medium and fine_i (real) that put the DCO on frequency, fine_i nearest mid-range."""
    inductance = dco["l_eff_nh"] * 1e-9
    target = 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)
    step_i = dco["c_fine_i_lsb_af"] * 1e-18
    step_p = dco["c_fine_p_lsb_af"] * 1e-18
    if step_i <= 0 or step_p <= 0:
        raise FigureError("fine bank steps must be positive")
    best = None
    for coarse in range(32):
        for medium in range(32):
            fine_i = (target - band_capacitance(dco, coarse, medium) - fine_p * step_p) / step_i
            if 0 <= fine_i <= 127:
                distance = abs(fine_i - 63.5)
                if best is None or distance < best[0]:
                    best = (distance, coarse, medium, fine_i)
    if best is None:
        raise FigureError(f"no band reaches {frequency / 1e9:.4f} GHz")
    return {"coarse": best[1], "medium": best[2], "fine_i": best[3]}


def dco_frequency(dco, coarse, medium, fine_i, fine_p):
    inductance = dco["l_eff_nh"] * 1e-9
    capacitance = (band_capacitance(dco, coarse, medium) + fine_i * dco["c_fine_i_lsb_af"] * 1e-18
                   + fine_p * dco["c_fine_p_lsb_af"] * 1e-18)
    return 1.0 / (2 * math.pi * math.sqrt(inductance * capacitance))


def read_waveforms(text):
    """Read wrdata output with one time column and named vectors."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise FigureError("waveform file is empty or truncated")
    names = lines[0].split()
    if len(names) < 2:
        raise FigureError("waveform file has no vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise FigureError(f"waveform line {number} has {len(fields)} fields, {len(names)} expected")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError:
            raise FigureError(f"waveform line {number} is garbled")
    return columns


def rising_crossings(times, values, level):
    """Times at which values rise through level, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise FigureError("crossing search needs matching time and value lists")
    crossings = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            share = (level - before) / (after - before)
            crossings.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return crossings


def acquisition_interval(ckr, start, stop, reset_release, acquire_edge):
    """Time from START to the snapped edge in the cycle of the acquire_edge-th CKR after reset."""
    after = [time for time in ckr if time > reset_release]
    if len(after) < acquire_edge:
        raise FigureError(f"{len(after)} CKR edges after reset, {acquire_edge} needed")
    ckr_time = after[acquire_edge - 1]
    snapped = [time for time in stop if time < ckr_time]
    if not snapped:
        raise FigureError("no snapped edge before the acquiring CKR edge")
    stop_time = snapped[-1]
    started = [time for time in start if time <= stop_time]
    if not started:
        raise FigureError("no START edge before the snapped edge")
    return stop_time - started[-1], ckr_time


def wrap(value, period):
    """value folded into (-period/2, period/2]."""
    folded = math.fmod(value, period)
    if folded > period / 2:
        folded -= period
    elif folded <= -period / 2:
        folded += period
    return folded
