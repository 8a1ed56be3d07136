#!/usr/bin/env python3
# Loop model fit

import math
import os
import pathlib
import subprocess
import sys

# Keep the run's files inside its own folder, so no bytecode cache beside the scripts
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import closed_loop  # noqa: E402
import loop_figures as figures  # noqa: E402

ROOT = closed_loop.ROOT
BENCHES = closed_loop.BENCHES
MODEL = ROOT / "build" / "model" / "haisnap_model"

FREF_HZ = closed_loop.FREF_HZ
CHANNEL_HZ = closed_loop.CHANNEL_HZ
FCW_FRACTION_BITS = closed_loop.FCW_FRACTION_BITS
MAX_STEP_PS = 8.0
NOISE_OFFSETS_HZ = (100e3, 1e6)
# Logic clock-to-out and bank switch, a fixed estimate that no bench measures
CODE_DELAY_S = 0.3e-9
# CKR after its two CKVD2 periods, a fixed estimate that no bench of the fit measures
CKR_DELAY_S = 0.4e-9
RETIMER_PERIODS = 2

BIT_NAMES = [f"c_coarse{bit}_ff" for bit in range(5)] + [f"c_medium{bit}_ff" for bit in range(5)]
DTC_DELAYS = ([f"delay_ps_n{cells}" for cells in range(1, 17)]
              + [f"delay_ps_n8_f{1 << bit}" for bit in range(6)]
              + ["delay_ps_n8_f63", "delay_ps_n8_again", "delay_ps_n8_f32_up", "delay_ps_n8_f32_down"])
NOISE_POINTS = 8
DCO_NOISE = (["kicks", "kick_first_ns", "kick_spacing_ps", "kick_charge_fc", "f_tank_ghz"]
             + [f"{kind}_{point}" for point in range(NOISE_POINTS)
                for kind in ("noise_v_carrier", "noise_v_100k", "noise_v_1meg")])
FIGURES = {
    "dco": ["lock_coarse", "lock_medium", "lock_fine_i", "lock_freq_error_khz", "fine_i_step_khz_lock",
            "fine_p_step_khz_lock", "l_eff_nh", "f_all_off_ghz", "c_fine_i_lsb_af", "c_fine_p_lsb_af",
            "pushing_mhz_per_v"] + BIT_NAMES,
    "divider": ["t_ckvd2_ps"],
    "model_dtc": DTC_DELAYS,
    "tdc": [f"t{index}_ps" for index in range(1, 9)],
    "snapshot_tdc": ["snap_offset_ps", "miss_end_ps"],
    "model_dco_noise": DCO_NOISE,
    "model_dtc_noise": ["jitter_fs"],
    "model_tdc_noise": ["noise_fs"],
}
# The divider bench sweeps its input up to 4 GHz before its fit run, which is
# the plan's last entry. The fit keeps the sweep's first point, which the deck
# needs to finish, and the fit run.
DIVIDER_PLAN = "compose plan values"
# The snapshot bench sweeps the edge position in 2 ps steps to check every
# code. The fit takes the same span in 4 ps steps, half the positions, which
# still puts one in code 5 at ff_cold (6 ps wide).
SNAPSHOT_STEP = 'set run_step = "2p"'
SNAPSHOT_CYCLES = 'set run_cycles = "84"'
DCO_CODES = ".param coarse=15 medium=4 fine_i=69"
# tank holds of the DCO noise deck
HOLD_OHMS = 10e-3


class FitError(Exception):
    pass


def say(message):
    sys.stdout.write(f"model_fit: {message}\n")
    sys.stdout.flush()


def replace_line(text, start, change):
    """Swap the one line of a deck that begins with start for change(line)."""
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.strip().startswith(start)]
    if len(found) != 1:
        raise FitError(f"the deck holds {len(found)} lines that begin '{start}', not one")
    lines[found[0]] = change(lines[found[0]].strip())
    return "\n".join(lines)


def short_plan(line):
    values = line[len(DIVIDER_PLAN):].split()
    if len(values) < 2:
        raise FitError(f"the divider plan '{line}' has no sweep point before its fit run")
    return f"{DIVIDER_PLAN} {values[0]} {values[-1]}"


def bench_text(name, env, codes=None, max_step_ps=MAX_STEP_PS):
    text = closed_loop.deck_text(BENCHES / f"{name}.sp", env, max_step_ps)
    if name == "divider":
        text = replace_line(text, DIVIDER_PLAN, short_plan)
    if name == "snapshot_tdc":
        text = replace_line(text, SNAPSHOT_STEP, lambda line: 'set run_step = "4p"')
        text = replace_line(text, SNAPSHOT_CYCLES, lambda line: 'set run_cycles = "42"')
    if name == "model_dco_noise":
        text = replace_line(text, DCO_CODES,
                            lambda line: f".param coarse={codes[0]} medium={codes[1]} fine_i={codes[2]}")
    return text


def run_benches(env, names):
    """Each bench once, one after another, in this run's own folder."""
    work = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    results, cpu = {}, {}
    codes = None
    for name in names:
        say(f"block bench {name}")
        folder = work / "benches" / name
        log, cpu[name] = closed_loop.run_ngspice(folder, bench_text(name, env, codes))
        results[name] = figures.read_figures(log, FIGURES[name] + ["max_step_ps"])
        taken = results[name]["max_step_ps"]
        if abs(taken - MAX_STEP_PS) > 0.01 * MAX_STEP_PS:
            raise FitError(f"bench {name} took {taken} ps as its largest step, not {MAX_STEP_PS} ps")
        if name == "dco":
            dco = results["dco"]
            codes = (int(dco["lock_coarse"]), int(dco["lock_medium"]), int(dco["lock_fine_i"]))
        if name == "model_dco_noise":
            results[name]["tank"] = read_tank(folder / "dco_tank.txt")
        say(f"block bench {name} took {cpu[name]:.1f} s of CPU")
    return results, cpu


def read_tank(path):
    """Time and differential tank voltage as wrdata writes them."""
    times, levels = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise FitError(f"{path.name} line {number} has {len(fields)} fields")
        try:
            times.append(float(fields[0]))
            levels.append(float(fields[1]))
        except ValueError:
            raise FitError(f"{path.name} line {number} is garbled")
    if len(times) < 100:
        raise FitError(f"{path.name} holds only {len(times)} points")
    return times, levels


def rising_crossings(times, levels):
    """Rising zero crossings, each placed on the cubic through the four points around it."""
    crossings = []
    for index in range(2, len(levels) - 1):
        if not (levels[index - 1] < 0 <= levels[index]):
            continue
        points = list(zip(times[index - 2:index + 2], levels[index - 2:index + 2]))

        def cubic(t):
            total = 0.0
            for i, (ti, vi) in enumerate(points):
                term = vi
                for j, (tj, _) in enumerate(points):
                    if j != i:
                        term *= (t - tj) / (ti - tj)
                total += term
            return total

        low, high = times[index - 1], times[index]
        for _ in range(60):
            middle = 0.5 * (low + high)
            if cubic(middle) < 0:
                low = middle
            else:
                high = middle
        crossings.append(0.5 * (low + high))
    return crossings


def impulse_sensitivity(crossings, first_kick, spacing, kicks, settle_cycles=3):
    """Phase step (rad) of each kick against the kick's phase in the cycle (rad).
    Each kick's step is the mean crossing lateness after it, once the tank has
    settled for settle_cycles crossings, less the mean lateness before it."""
    before = [t for t in crossings if first_kick - 3e-9 < t < first_kick]
    if len(before) < 4:
        raise FitError("fewer than four tank crossings before the first kick")
    count = len(before)
    mean_index = (count - 1) / 2
    mean_time = sum(before) / count
    period = (sum((index - mean_index) * (t - mean_time) for index, t in enumerate(before))
              / sum((index - mean_index) ** 2 for index in range(count)))
    origin = mean_time - mean_index * period

    def lateness(t):
        return t - origin - round((t - origin) / period) * period

    phases, steps = [], []
    for kick in range(kicks):
        start = first_kick + kick * spacing
        window_before = [t for t in crossings if start - spacing < t < start]
        window_after = [t for t in crossings if start < t < start + spacing]
        if kick == 0:
            window_before = before[-3:]
        else:
            window_before = window_before[settle_cycles:]
        window_after = window_after[settle_cycles:]
        if len(window_before) < 2 or len(window_after) < 2:
            raise FitError(f"too few tank crossings around kick {kick}")
        shift = (sum(map(lateness, window_after)) / len(window_after)
                 - sum(map(lateness, window_before)) / len(window_before))
        last_rise = max(t for t in crossings if t <= start)
        phases.append(2 * math.pi * ((start - last_rise) / period % 1.0))
        # a later crossing is a lag, a negative phase step
        steps.append(-2 * math.pi * shift / period)
    return phases, steps, period


def fourier_fit(phases, values, harmonics=3):
    """Least-squares Fourier series of values over phases; returns a function of phase."""
    columns = [lambda x: 1.0]
    for n in range(1, harmonics + 1):
        columns.append(lambda x, n=n: math.cos(n * x))
        columns.append(lambda x, n=n: math.sin(n * x))
    size = len(columns)
    matrix = [[sum(columns[i](x) * columns[j](x) for x in phases) for j in range(size)] for i in range(size)]
    vector = [sum(columns[i](x) * value for x, value in zip(phases, values)) for i in range(size)]
    # solve by Gaussian elimination with partial pivoting
    for col in range(size):
        pivot = max(range(col, size), key=lambda row: abs(matrix[row][col]))
        matrix[col], matrix[pivot] = matrix[pivot], matrix[col]
        vector[col], vector[pivot] = vector[pivot], vector[col]
        if abs(matrix[col][col]) < 1e-30:
            raise FitError("the kicks do not spread over the cycle")
        for row in range(col + 1, size):
            factor = matrix[row][col] / matrix[col][col]
            for k in range(col, size):
                matrix[row][k] -= factor * matrix[col][k]
            vector[row] -= factor * vector[col]
    weights = [0.0] * size
    for row in range(size - 1, -1, -1):
        weights[row] = (vector[row] - sum(matrix[row][k] * weights[k] for k in range(row + 1, size))) / matrix[row][row]
    return lambda x: sum(weight * column(x) for weight, column in zip(weights, columns))


def phase_noise(noise, offsets=NOISE_OFFSETS_HZ, hold_ohms=HOLD_OHMS):
    """L(f) in dBc/Hz of the free-running DCO at each offset, an estimate.
    h(phase) is the phase step a coulomb of differential charge gives. White
    device noise, taken at the carrier, walks the phase by the mean of h^2 S
    over the cycle, and low-frequency noise at the offset enters through the
    cycle mean of h sqrt(S). The tank holds turn the differential noise
    current i into 2 R i across the tank."""
    times, levels = noise["tank"]
    crossings = rising_crossings(times, levels)
    kicks = int(noise["kicks"])
    charge = noise["kick_charge_fc"] * 1e-15
    phases, steps, period = impulse_sensitivity(crossings, noise["kick_first_ns"] * 1e-9,
                                                noise["kick_spacing_ps"] * 1e-12, kicks)
    sensitivity = fourier_fit(phases, [step / charge for step in steps])
    bias_phases = [2 * math.pi * point / NOISE_POINTS for point in range(NOISE_POINTS)]
    h = [sensitivity(phase) for phase in bias_phases]

    def current_psd(name, point):
        return (noise[f"{name}_{point}"] / (2 * hold_ohms)) ** 2

    white = sum(value ** 2 * current_psd("noise_v_carrier", point)
                for point, value in enumerate(h)) / NOISE_POINTS
    result = []
    for offset, name in zip(offsets, ("noise_v_100k", "noise_v_1meg")):
        low = (sum(value * math.sqrt(current_psd(name, point)) for point, value in enumerate(h))
               / NOISE_POINTS) ** 2
        phase_psd = (white + low) / (2 * math.pi * offset) ** 2
        result.append(10 * math.log10(phase_psd / 2))
    gamma_rms = math.sqrt(sum(step ** 2 for step in steps) / len(steps))
    return {"dbc_hz": result, "kick_step_rms_rad": gamma_rms, "period_s": period,
            "sensitivity_rad_per_c": h}


def fit_dtc(dtc):
    """Offset, per-cell delays, fine table and supply sensitivity from the code sequence.
    The path always holds one cell, so the offset is the delay of one cell at fine 0
    and cell k is what the (k + 2)th cell adds. No code reaches the last entry, which
    takes the mean cell."""
    delays = [dtc[f"delay_ps_n{cells}"] for cells in range(1, 17)]
    steps = [after - before for before, after in zip(delays, delays[1:])]
    if min(steps) <= 0:
        raise FitError("a DTC cell does not add delay")
    mean_cell = sum(steps) / len(steps)
    base = 0.5 * (dtc["delay_ps_n8"] + dtc["delay_ps_n8_again"])
    weights = [dtc[f"delay_ps_n8_f{1 << bit}"] - base for bit in range(6)]
    if min(weights) <= 0:
        raise FitError("a DTC fine bit does not add delay")
    table = [sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(64)]
    measured_63 = dtc["delay_ps_n8_f63"] - base
    return {
        "offset_ps": delays[0],
        "cells_ps": steps + [mean_cell],
        "fine_ps": table,
        "cell_ps": mean_cell,
        "lsb_ps": measured_63 / 63,
        "superposition_ps": measured_63 - table[63],
        "repeat_ps": dtc["delay_ps_n8_again"] - dtc["delay_ps_n8"],
        "supply_ps_per_mv": (dtc["delay_ps_n8_f32_up"] - dtc["delay_ps_n8_f32_down"]) / 20,
    }


def fit_dco(dco):
    """Bank capacitances on the effective inductance, c_fixed from the all-off run. The
    bench's band model is not linear in the bits, so the model moves c_fixed to meet
    the lock codes' own measured frequency, which it is given as well."""
    inductance = dco["l_eff_nh"] * 1e-9
    return {
        "l_eff_h": inductance,
        "c_fixed_f": 1 / ((2 * math.pi * dco["f_all_off_ghz"] * 1e9) ** 2 * inductance),
        "c_coarse_f": [dco[f"c_coarse{bit}_ff"] * 1e-15 for bit in range(5)],
        "c_medium_f": [dco[f"c_medium{bit}_ff"] * 1e-15 for bit in range(5)],
        "c_fine_i_f": [dco["c_fine_i_lsb_af"] * 1e-18 * (1 << bit) for bit in range(7)],
        "c_fine_p_f": [dco["c_fine_p_lsb_af"] * 1e-18 * (1 << bit) for bit in range(7)],
        "coarse": int(dco["lock_coarse"]),
        "medium": int(dco["lock_medium"]),
        "lock_fine_i": int(dco["lock_fine_i"]),
        "lock_freq_hz": CHANNEL_HZ + dco["lock_freq_error_khz"] * 1e3,
    }


def bit_sum_error_khz(dco):
    """Frequency of the plain bit sum at the lock codes less the measured lock frequency."""
    total = dco["c_fixed_f"]
    for name, code in (("c_coarse_f", dco["coarse"]), ("c_medium_f", dco["medium"]),
                       ("c_fine_i_f", dco["lock_fine_i"]), ("c_fine_p_f", 64)):
        total += sum(c for bit, c in enumerate(dco[name]) if code >> bit & 1)
    return (1 / (2 * math.pi * math.sqrt(dco["l_eff_h"] * total)) - dco["lock_freq_hz"]) / 1e3


def logic_presets(dtc_cell_ps, dtc_lsb_ps, thresholds_s, coarse, medium, fine_i_init):
    fcw_code = round(CHANNEL_HZ / (2 * FREF_HZ) * 2 ** FCW_FRACTION_BITS)
    period_v = 2 * 2 ** FCW_FRACTION_BITS / (2 * FREF_HZ * fcw_code)
    step = (thresholds_s[7] - thresholds_s[0]) / 7
    presets = {
        "fcw": fcw_code,
        "p_gain": closed_loop.P_GAIN,
        "i_gain": closed_loop.I_GAIN,
        "dtc_k": round(period_v / (dtc_lsb_ps * 1e-12)),
        "dtc_r": round(dtc_cell_ps / dtc_lsb_ps * 16),
        "tdc_gain": round(step / period_v * 65536),
        "lock_code": closed_loop.LOCK_CODE,
        "coarse": coarse,
        "medium": medium,
        "fine_i_init": fine_i_init,
    }
    if not 0 < presets["dtc_k"] < 1024 or not 0 < presets["dtc_r"] < 2048:
        raise FitError(f"DTC presets out of range: K {presets['dtc_k']}, R {presets['dtc_r']}")
    if not 0 <= fine_i_init <= 127:
        raise FitError(f"fine_i preset {fine_i_init} is off the bank")
    return presets


def snapshot_params(snapshot, thresholds_s):
    """The bench gives the mean of (CKVD2_S - START) less the edge position at code 5,
    which is the model's offset as it stands. Its miss_end_ps is the lowest snapped
    position relative to the middle of code 5, so the absolute lead is that middle,
    found from the TDC thresholds and the offset, plus miss_end_ps."""
    offset = snapshot["snap_offset_ps"] * 1e-12
    lock_position = 0.5 * (thresholds_s[4] + thresholds_s[5]) - offset
    return {"offset_s": offset, "miss_s": lock_position + snapshot["miss_end_ps"] * 1e-12}


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.12g}"


def param_text(entries, source):
    """model.param text: one 'name = value' or 'name = v0 v1 ...' a line."""
    lines = [f"# Written by scripts/model_fit.py from {source}"]
    for name, value in entries.items():
        if isinstance(value, (list, tuple)):
            lines.append(f"{name} = " + " ".join(format_value(item) for item in value))
        else:
            lines.append(f"{name} = {value if isinstance(value, str) else format_value(value)}")
    return "\n".join(lines) + "\n"


def model_entries(corner, vdd, dco, pushing_hz_per_v, phase_noise_dbc, code_delay_s, divider_delay_s, dtc,
                  dtc_noise_s, snapshot, thresholds_s, tdc_noise_s, ckr_delay_s, presets):
    return {
        "corner": corner,
        "vdd_v": vdd,
        "fref_hz": FREF_HZ,
        "dco.l_eff_h": dco["l_eff_h"],
        "dco.c_fixed_f": dco["c_fixed_f"],
        "dco.c_coarse_f": dco["c_coarse_f"],
        "dco.c_medium_f": dco["c_medium_f"],
        "dco.c_fine_i_f": dco["c_fine_i_f"],
        "dco.c_fine_p_f": dco["c_fine_p_f"],
        "dco.lock_fine_i": dco["lock_fine_i"],
        "dco.lock_freq_hz": dco["lock_freq_hz"],
        "dco.pushing_hz_per_v": pushing_hz_per_v,
        "dco.tail_code": closed_loop.TAIL_CODE,
        "dco.phase_noise_dbc_hz": phase_noise_dbc,
        "dco.code_delay_s": code_delay_s,
        "divider.ckvd2_delay_s": divider_delay_s,
        "dtc.offset_s": dtc["offset_ps"] * 1e-12,
        "dtc.cell_s": [value * 1e-12 for value in dtc["cells_ps"]],
        "dtc.fine_s": [value * 1e-12 for value in dtc["fine_ps"]],
        "dtc.supply_s_per_v": dtc["supply_ps_per_mv"] * 1e-9,
        "dtc.noise_s_rms": dtc_noise_s,
        "snapshot.offset_s": snapshot["offset_s"],
        "snapshot.miss_s": snapshot["miss_s"],
        "tdc.thresholds_s": thresholds_s,
        "tdc.noise_s_rms": tdc_noise_s,
        "retimer.ckr_periods": RETIMER_PERIODS,
        "retimer.ckr_delay_s": ckr_delay_s,
        "logic.fcw": presets["fcw"],
        "logic.p_gain": presets["p_gain"],
        "logic.i_gain": presets["i_gain"],
        "logic.dtc_k": presets["dtc_k"],
        "logic.dtc_r": presets["dtc_r"],
        "logic.tdc_gain": presets["tdc_gain"],
        "logic.lock_code": presets["lock_code"],
        "logic.coarse": presets["coarse"],
        "logic.medium": presets["medium"],
        "logic.fine_i_init": presets["fine_i_init"],
    }


def run_model(subcommand, param_file, folder, extra=()):
    """Run one subcommand of the model's front end; return every figure it printed
    and its CPU seconds."""
    if not MODEL.is_file():
        raise FitError(f"{MODEL} is missing; run make model first")
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{subcommand}.log"
    with open(log_path, "w") as log_file:
        process = subprocess.Popen([str(MODEL), subcommand, "--params", str(param_file)] + list(extra),
                                   cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = log_path.read_text(errors="replace")
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise FitError(f"the model's {subcommand} run failed (exit {code}), see {log_path}")
    found = {}
    for line in log.splitlines():
        match = figures.FIGURE_LINE.match(line)
        if not match or match.group(1) in ("corner", "cpu_s"):
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"the model's {subcommand} run printed a garbled figure: {line.strip()}")
        if not math.isfinite(value):
            raise FitError(f"the model's {subcommand} run printed {line.strip()}")
        found[match.group(1)] = value
    return found, usage.ru_utime + usage.ru_stime


def fit_from_benches(results, corner, vdd):
    """model.param entries and the fit's own figures from the bench results."""
    dco = fit_dco(results["dco"])
    dtc = fit_dtc(results["model_dtc"])
    thresholds = [results["tdc"][f"t{index}_ps"] * 1e-12 for index in range(1, 9)]
    if any(after <= before for before, after in zip(thresholds, thresholds[1:])):
        raise FitError("the TDC thresholds do not rise")
    snapshot = snapshot_params(results["snapshot_tdc"], thresholds)
    noise = phase_noise(results["model_dco_noise"])
    presets = logic_presets(dtc["cell_ps"], dtc["lsb_ps"], thresholds, dco["coarse"], dco["medium"],
                            dco["lock_fine_i"])
    entries = model_entries(corner, vdd, dco, results["dco"]["pushing_mhz_per_v"] * 1e6, noise["dbc_hz"],
                            CODE_DELAY_S, results["divider"]["t_ckvd2_ps"] * 1e-12, dtc,
                            results["model_dtc_noise"]["jitter_fs"] * 1e-15, snapshot, thresholds,
                            results["model_tdc_noise"]["noise_fs"] * 1e-15, CKR_DELAY_S, presets)
    shown = {
        "dco_bit_sum_error_khz": bit_sum_error_khz(dco),
        "dco_phase_noise_100k_dbc_hz": noise["dbc_hz"][0],
        "dco_phase_noise_1m_dbc_hz": noise["dbc_hz"][1],
        "dco_kick_step_rms_mrad": noise["kick_step_rms_rad"] * 1e3,
        "dtc_offset_ps": dtc["offset_ps"],
        "dtc_cell_ps": dtc["cell_ps"],
        "dtc_lsb_ps": dtc["lsb_ps"],
        "dtc_fine_superposition_ps": dtc["superposition_ps"],
        "dtc_repeat_ps": dtc["repeat_ps"],
        "dtc_supply_ps_per_mv": dtc["supply_ps_per_mv"],
        "dtc_jitter_fs": results["model_dtc_noise"]["jitter_fs"],
        "tdc_noise_fs": results["model_tdc_noise"]["noise_fs"],
        "snapshot_miss_ps": snapshot["miss_s"] * 1e12,
    }
    return entries, shown


# Subcommands of the model's front end and the figures each must print
MODEL_RUNS = {
    "noise": ["jitter_ps", "jitter_worst_channel_mhz", "frac_spur_preset_dbc", "frac_spur_worst_channel_mhz"],
    "transfer": ["bandwidth_khz", "bandwidth_min_khz", "bandwidth_max_khz", "peaking_db"],
    "supply": ["supply_jitter_ps", "supply_lock_held_pct", "supply_lock_from_cycle", "supply_runs",
               "supply_runs_unlocked"],
    "channel": ["settle_preset_us"],
}
# The supply run takes every channel and the range's ends, each with the
# ripple at four phases when the loop closes, which a chip does not choose.
MODEL_OPTIONS = {
    "supply": ["--channel", "all,2380,2500", "--ripple-phases", "4"],
}


def main():
    env = closed_loop.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(env["SIGNOFF_VDD"])
    work = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    seed = os.environ.get("SIGNOFF_SEED")
    say(f"corner {corner}, {vdd:g} V" + (f", mismatch seed {seed}" if seed else ""))

    # Refuse a mismatch sample
    # Only frac_spur asks for samples, and it is the spur after LMS, which the
    # logic does not have yet, so a sample would fit the blocks for no figure.
    if seed:
        raise FitError("a mismatch sample serves only frac_spur_dbc, the spur after LMS, "
                       "and the logic has no LMS yet")

    # Simulate the blocks at this corner
    names = ["dco", "divider", "model_dtc", "tdc", "snapshot_tdc", "model_dco_noise", "model_dtc_noise",
             "model_tdc_noise"]
    results, bench_cpu = run_benches(env, names)
    fit_cpu = sum(bench_cpu.values())

    # Write model.param
    entries, shown = fit_from_benches(results, corner, vdd)
    (work / "model.param").write_text(param_text(entries, f"the {corner} block benches in {work}"))
    say(f"wrote {work / 'model.param'}")
    for name, value in shown.items():
        print(f"{name} = {value:.6g}")
    say("phase noise, DTC jitter and TDC noise are estimates from simulated sensitivities and device noise")

    # Run the model
    model_cpu = 0.0
    printed = {}
    for subcommand, expected in MODEL_RUNS.items():
        say(f"model {subcommand}")
        found, seconds = run_model(subcommand, work / "model.param", work / "model",
                                   MODEL_OPTIONS.get(subcommand, ()))
        missing = [name for name in expected if name not in found]
        if missing:
            raise FitError(f"the model's {subcommand} run printed no " + ", ".join(missing))
        say(f"model {subcommand} took {seconds:.1f} s of CPU")
        model_cpu += seconds
        printed.update(found)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in bench_cpu.items():
        print(f"bench_cpu_{name}_s = {seconds:.1f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"model_cpu_s = {model_cpu:.1f}")
    print(f"cpu_s = {fit_cpu + model_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, closed_loop.RunError, figures.FigureError) as error:
        print(f"model_fit: error: {error}", file=sys.stderr)
        sys.exit(1)
