#!/usr/bin/env python3
# Closed-loop runs

import argparse
import os
import pathlib
import re
import subprocess
import sys

# Keep the run's files inside its own folder, so no bytecode cache beside the scripts
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_figures as figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
COSIM_LIB = ROOT / "build" / "sim" / "loop_cosim.so"
DCO_OSDI = ROOT / "build" / "behavioural" / "dco_va.osdi"
MODEL = ROOT / "build" / "model" / "haisnap_model"

FREF_HZ = 48e6
CHANNEL_HZ = 2440e6
FCW_FRACTION_BITS = 19
# Lock in the middle of the TDC's range, between t4 and t5. That code is
# narrower than the mean step at every corner, where code 5 is wider, and a
# wide lock code lets the phase wander by more than a step in lock.
LOCK_CODE = 4
P_GAIN = 0b01000        # Kp = 2^8 = 256
I_GAIN = 0b10001        # Ki = 1.5 * 2^1 = 3
PRESET_OFFSET = 3       # fine_i codes off the lock code in the settling run
SETTLE_LEAD_PS = 20.0   # reference ahead of the lock point in the settling run
# DCO late by this many TDC steps in the transistor run, on the logic's PHE
# scale. The lock code is 4 of 8, so the TDC reads 3.5 steps late at most
# before it saturates. The placement aims half a step lower, because the logic
# adds the DTC's dither back into PHE. Aimed one step lower, the runs read
# 1.60, 1.73 and 1.49 steps at tt, ss_hot and ff_cold (CI run of the commit
# that moved the lock code to 4).
LATE_STEPS = 2.0
PLACE_BELOW_STEPS = 0.5
# The measured lateness must lie in this range, in steps on the PHE scale
PLANTED_RANGE = (1.5, 3.0)
TAIL_CODE = 8
T_RESET_NS = 1.0
T_FREF_NS = 2.0
# Retimer enable, once CKVD2 runs and before FREF edge 0. The retimer's enable
# synchroniser passes the first CKR one reference cycle after the first snapped
# edge that finds it high, so the first CKR is due at FREF edge 1. An enable
# after FREF edge 0 would move it, and the acquisition, one cycle later.
T_CKR_EN_NS = T_FREF_NS - 0.5
FIRST_CKR_EDGE = 1
# FREF edge, counted from 0, whose cycle the logic acquires: two CKR edges for
# the reset synchroniser, two to step the start-up counter, one more to load,
# from the first CKR at FREF edge 1
ACQUIRE_EDGE = 5
CKR_FALL_NS = 9.0       # latest CKR fall after its FREF edge, at every corner
# CKR edges, counted like FREF edges, whose codes the start-frequency span holds
SPAN_CKR_EDGES = (ACQUIRE_EDGE - 2, ACQUIRE_EDGE - 1, ACQUIRE_EDGE)
SETTLE_NS = 1500.0
TRANSISTOR_CYCLES = 10
WINDOW_LEAD_NS = 0.3
WINDOW_NS = 3.3
QUIET_STEP_PS = 40.0
QUIET_SHARPNESS = 1.0
FREQUENCY_LIMIT_KHZ = 20.0
# The settling run's logic drives new codes through d_cosim's 100 ps and half of
# the bridge's 37.5 ps edge, so the model's code delay is set to match
COSIM_CODE_DELAY_S = 100e-12 + 37.5e-12 / 2
# A start this far off drifts half a TDC step in the ten cycles
START_LIMIT_KHZ = 40.0

DCO_FIGURES = ["lock_coarse", "lock_medium", "lock_fine_i", "lock_freq_error_khz",
               "fine_i_step_khz_lock", "fine_p_step_khz_lock", "l_eff_nh", "max_step_ps"]
BENCH_FIGURES = {
    "dco": DCO_FIGURES,
    "lock_codes": ["lock_coarse", "lock_medium", "lock_fine_i", "lock_freq_error_khz", "fine_i_step_khz_lock",
                   "fine_p_step_khz_lock", "max_step_ps", "mean_step_ps", "shortened_step_pct"],
    "divider": ["t_ckvd2_ps", "t_cnt_settle_ps", "ckvd2_rise_ps", "cnt_rise_ps", "max_step_ps"],
    "dtc": ["cell_ps", "lsb_ps", "max_step_ps"],
    "tdc": [f"t{index}_ps" for index in range(1, 9)] + ["max_step_ps"],
    "snapshot_tdc": ["snap_offset_ps", "miss_end_ps", "max_step_ps"],
}
# More figures of the same benches, read from their logs for the model's parameter file
MODEL_FIGURES = {
    "dco": ["f_all_off_ghz", "pushing_mhz_per_v"] + [f"c_{bank}{bit}_ff" for bank in ("coarse", "medium")
                                                     for bit in range(5)],
}


class RunError(Exception):
    pass


def say(message):
    # One write a line, so that the bench threads' lines never interleave
    sys.stdout.write(f"closed_loop: {message}\n")
    sys.stdout.flush()


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("run this script as a signoff command bench; missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def deck_text(path, env, max_step_ps=None):
    """A deck as signoff would run it: title, the corner's header and cells, then the deck,
    with paths relative to benches/ made absolute."""
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"^(\s*(?:\.include|source)\s+)(\.\./\S+)(.*)$", line, re.IGNORECASE)
        if match:
            line = match.group(1) + str((path.parent / match.group(2)).resolve()) + match.group(3)
        if max_step_ps is not None and re.match(r"^\.param\s+max_step\s*=", line):
            line = f".param max_step = {max_step_ps}p"
        body.append(line)
    head = [lines[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    return "\n".join(head + body) + "\n"


def run_ngspice(folder, text, osdi=None):
    """Run one deck in batch mode in its own folder; return its log and its CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    init = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not init.is_file():
        raise RunError(f"no .spiceinit at {init}")
    lines = init.read_text()
    if osdi:
        lines += f"osdi {osdi}\n"
    lines += "set num_threads=1\n"
    (folder / ".spiceinit").write_text(lines)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                                   stdout=log_file, stderr=subprocess.STDOUT)
        # wait4 gives this child's own CPU time, also while other benches run beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = (folder / "run.log").read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise RunError(f"ngspice failed in {folder} (exit {process.returncode}), see run.log")
    for line in log.splitlines():
        if re.match(r"^\s*error\b", line, re.IGNORECASE):
            raise RunError(f"ngspice reported '{line.strip()}' in {folder}")
    return log, cpu


def run_benches(names, env, max_step_ps):
    """The block benches that fit a run, one after another in the run's own folder.
    signoff counts a command bench as one job, so it never runs two simulations at once."""
    work = pathlib.Path(env["SIGNOFF_DIR"]).resolve()
    results = {}
    cpu = {}
    for name in names:
        say(f"block bench {name}")
        text = deck_text(BENCHES / f"{name}.sp", env, max_step_ps)
        # Sweep the snapshot in the model fit's coarser steps, enough for its two figures
        if name == "snapshot_tdc":
            # model_fit imports this script, so it is imported only where it is used
            import model_fit
            try:
                text = model_fit.bench_text(name, env, max_step_ps=max_step_ps)
            except model_fit.FitError as error:
                raise RunError(str(error))
        log, cpu[name] = run_ngspice(work / "benches" / name, text)
        if name in BENCH_FIGURES:
            wanted = BENCH_FIGURES[name]
        else:
            import model_fit
            wanted = model_fit.FIGURES[name] + ["max_step_ps"]
        results[name] = figures.read_figures(log, wanted)
        taken = results[name]["max_step_ps"]
        if abs(taken - max_step_ps) > 0.01 * max_step_ps:
            raise RunError(f"bench {name} took {taken} ps as its largest step, not {max_step_ps} ps")
        say(f"block bench {name} took {cpu[name]:.1f} s of CPU")
    return results, cpu


def fit(mode, benches, loop_open, max_step_ps, window):
    """Lock codes, stand-in and logic presets from this corner's block benches."""
    fcw_code = round(CHANNEL_HZ / (2 * FREF_HZ) * 2 ** FCW_FRACTION_BITS)
    fcw = fcw_code / 2 ** FCW_FRACTION_BITS
    f_dco = 2 * FREF_HZ * fcw
    period_v = 2 / f_dco
    # The transistor run needs only the lock codes, which its own short deck finds
    dco = benches["dco"] if mode == "settle" else benches["lock_codes"]
    dtc, tdc = benches["dtc"], benches["tdc"]
    step = (tdc["t8_ps"] - tdc["t1_ps"]) / 7 * 1e-12
    lock_ps = 0.5 * (tdc[f"t{LOCK_CODE}_ps"] + tdc[f"t{LOCK_CODE + 1}_ps"])
    fine_i = int(dco["lock_fine_i"])
    presets = {
        "fcw_int": fcw_code >> FCW_FRACTION_BITS,
        "fcw_frac": fcw_code & (2 ** FCW_FRACTION_BITS - 1),
        "p_gain": P_GAIN,
        "i_gain": I_GAIN,
        "loop_on": 0 if loop_open else 1,
        "dtc_k": round(period_v / (dtc["lsb_ps"] * 1e-12)),
        "dtc_r": round(dtc["cell_ps"] / dtc["lsb_ps"] * 16),
        "tdc_gain": round(step / period_v * 65536),
        "lock_code": LOCK_CODE,
        "fine_i_init": fine_i + PRESET_OFFSET if mode == "settle" else fine_i,
    }
    if not 0 < presets["dtc_k"] < 1024 or not 0 < presets["dtc_r"] < 2048:
        raise RunError(f"DTC presets out of range: K {presets['dtc_k']}, R {presets['dtc_r']}")
    if not 0 <= presets["fine_i_init"] <= 127:
        raise RunError(f"fine_i preset {presets['fine_i_init']} is off the bank")
    lead_ps = SETTLE_LEAD_PS if mode == "settle" else (LATE_STEPS - PLACE_BELOW_STEPS) * step * 1e12
    place_time = T_FREF_NS * 1e-9 + (ACQUIRE_EDGE - 1) / FREF_HZ
    # The settling run takes the maximum step only around each FREF edge, unless told
    # to take it over the whole period (the reference of make run-accuracy)
    windowed = mode == "settle" and window == "fref"
    params = {
        "fref_hz": FREF_HZ,
        "t_fref": T_FREF_NS * 1e-9,
        "t_reset": T_RESET_NS * 1e-9,
        "t_ckr_en": T_CKR_EN_NS * 1e-9,
        "place_time": place_time,
        "t_place": place_time + 0.5 / FREF_HZ + 2e-9,
        "place_target": (lock_ps + lead_ps) * 1e-12,
        "fref_period": 1 / FREF_HZ,
        "period_v": period_v,
        "cell_delay": dtc["cell_ps"] * 1e-12,
        "lsb_delay": dtc["lsb_ps"] * 1e-12,
        "max_step": max_step_ps * 1e-12,
        "coarse": int(dco["lock_coarse"]),
        "medium": int(dco["lock_medium"]),
        "tail": TAIL_CODE,
        "acquire_edge": ACQUIRE_EDGE,
        "ckr_fall": CKR_FALL_NS * 1e-9,
        "window_start": (T_FREF_NS - WINDOW_LEAD_NS) * 1e-9,
        "window_length": WINDOW_NS * 1e-9 if windowed else 1 / FREF_HZ,
        "quiet_step": max(QUIET_STEP_PS, max_step_ps) * 1e-12 if windowed else max_step_ps * 1e-12,
    }
    if mode == "settle":
        params.update(settle_fit(dco, benches["divider"], fine_i, max_step_ps))
    return {"fcw": fcw, "f_dco": f_dco, "period_v": period_v, "step": step, "lock_ps": lock_ps,
            "lead_ps": lead_ps, "presets": presets, "params": params, "fine_i": fine_i}


def settle_fit(dco, divider, fine_i, max_step_ps):
    """The Verilog-A DCO on the measured lock frequency and fine steps, fine_p at 64."""
    inductance = dco["l_eff_nh"] * 1e-9
    f_lock = CHANNEL_HZ + dco["lock_freq_error_khz"] * 1e3
    c_lock = 1 / ((2 * 3.141592653589793 * f_lock) ** 2 * inductance)
    # df/f = -dC/(2C), so one code's capacitance is 2 C df/f
    c_fine_i = 2 * c_lock * dco["fine_i_step_khz_lock"] * 1e3 / f_lock
    c_fine_p = 2 * c_lock * dco["fine_p_step_khz_lock"] * 1e3 / f_lock
    if c_fine_i <= 0 or c_fine_p <= 0:
        raise RunError("the fine steps at the lock codes must lower the frequency")
    return {
        "l_eff": inductance,
        "c_base": c_lock - fine_i * c_fine_i - 64 * c_fine_p,
        "c_fine_i": c_fine_i,
        "c_fine_p": c_fine_p,
        "quiet_sharpness": QUIET_SHARPNESS,
        "t_ckvd2_ps": divider["t_ckvd2_ps"],
        "ckvd2_rise_ps": divider["ckvd2_rise_ps"],
        "t_cnt_settle_ps": divider["t_cnt_settle_ps"],
        "cnt_rise_ps": divider["cnt_rise_ps"],
    }


def fixed_inputs(param_file, mode, max_step_ps, window):
    """Presets and parameters of an earlier run, from its loop.param and the
    loop_presets.txt beside it, with only the deck's step changed."""
    params = figures.read_params(param_file.read_text())
    presets = {}
    for line in (param_file.parent / "loop_presets.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or not fields[0].lstrip("-").isdigit():
            raise RunError(f"garbled line in the presets beside {param_file}: {line}")
        presets[fields[1]] = int(fields[0])
    needed = ["max_step", "quiet_step", "coarse", "medium", "t_place"]
    missing = [name for name in needed if name not in params] + \
        [name for name in ("fine_i_init", "tdc_gain") if name not in presets]
    if missing:
        raise RunError(f"{param_file} or its presets lack " + ", ".join(missing))
    if (mode == "settle") != ("l_eff" in params):
        raise RunError(f"{param_file} is not the parameter file of a {mode} run")
    for name in ("t_stop", "supply"):
        params.pop(name, None)
    params["max_step"] = max_step_ps * 1e-12
    if not (mode == "settle" and window == "fref"):
        params["quiet_step"] = max_step_ps * 1e-12
    return {"params": params, "presets": presets, "fine_i": presets["fine_i_init"],
            "source": f"{param_file}, with the step changed"}


def write_inputs(folder, fitted, t_stop, supply):
    """loop.param for the deck and loop_presets.txt for the logic."""
    folder.mkdir(parents=True, exist_ok=True)
    params = dict(fitted["params"], t_stop=t_stop, supply=supply)
    source = fitted.get("source", "this corner's block benches")
    lines = [f"* Written by scripts/closed_loop.py from {source}"]
    for name, value in params.items():
        lines.append(f".param {name} = {value!r}")
        lines.append(f".csparam {name} = {{{name}}}")
    (folder / "loop.param").write_text("\n".join(lines) + "\n")
    (folder / "loop_presets.txt").write_text(
        "".join(f"{value} {name}\n" for name, value in fitted["presets"].items()))
    for stale in ("loop_trace.txt", "intervals.txt"):
        (folder / stale).unlink(missing_ok=True)
    link = folder / "loop_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_LIB)


def judge(mode, fitted, log, rows, intervals, references, t_stop):
    """Print the run's figures and whether it locked."""
    run = figures.read_figures(log, ["lock_end_v", "start_edges", "place_shift_ps",
                                     "place_t_fref_ns", "ckr_falls", "start_ckvd2_offset_khz", "start_periods",
                                     "largest_step_ps", "largest_window_step_ps", "reference_cycles",
                                     "ckvd2_rises_before_ckr_en", "mean_step_ps", "shortened_step_pct",
                                     "start_mean_step_ps", "start_shortened_step_pct"])

    # Time steps, read from the time vector
    print(f"mean_step_ps = {run['mean_step_ps']:.3f}")
    print(f"shortened_step_pct = {run['shortened_step_pct']:.2f}")
    print(f"start_mean_step_ps = {run['start_mean_step_ps']:.3f}")
    print(f"start_shortened_step_pct = {run['start_shortened_step_pct']:.2f}")

    # Clock edges a reference and PHV against the counted CKVD2 edges
    if len(references) != round(run["reference_cycles"]):
        raise RunError(f"{len(references)} reference lines against {round(run['reference_cycles'])} cycles")
    clocks = figures.reference_figures(references, FIRST_CKR_EDGE)
    for name in ("extra_ckr", "missing_ckr", "extra_ckvd2_s", "missing_ckvd2_s", "phv_errors"):
        print(f"{name} = {clocks[name]}")
    print(f"ckvd2_rises_before_ckr_en = {round(run['ckvd2_rises_before_ckr_en'])}")

    # Placement, its aim against the acquiring cycle's interval
    placed = figures.placement(intervals, ACQUIRE_EDGE, fitted["params"]["place_target"])
    print(f"place_aim_ps = {placed['aim_ps']:.2f}")
    print(f"place_result_ps = {placed['result_ps']:.2f}")
    print(f"place_error_ps = {placed['error_ps']:.2f}")

    # Drop the trace line of d_cosim's start, which has no CKR edge behind it
    extra = len(rows) - round(run["ckr_falls"])
    if extra not in (0, 1):
        raise RunError(f"{len(rows)} trace lines against {round(run['ckr_falls'])} falling CKR edges")
    rows = rows[extra:]
    # edge_rows lists the rows by FREF edge, with None before the first CKR.
    # An early CKR shifts them, and extra_ckr then shows it.
    first_edge = FIRST_CKR_EDGE
    edge_rows = [None] * first_edge + rows
    # Every FREF edge that leaves time for its CKR must have made one
    t_first = run["place_t_fref_ns"] * 1e-9
    stop_after = int((t_stop - CKR_FALL_NS * 1e-9 - t_first) * FREF_HZ) + 1
    edges = int((t_stop - t_first) * FREF_HZ) + 1
    count_right = stop_after <= len(edge_rows) <= edges
    step_cycles = fitted["presets"]["tdc_gain"] / 65536.0
    period_ps = fitted["period_v"] * 1e12
    acquired = ACQUIRE_EDGE
    if len(edge_rows) <= acquired:
        raise RunError(f"CKR cycles up to FREF edge {len(edge_rows) - 1}, the acquisition needs {acquired}")
    first = edge_rows[acquired]
    print(f"first_phe_ps = {first['phe'] * period_ps:.2f}")
    print(f"place_lead_ps = {fitted['lead_ps']:.2f}")
    print(f"cycles = {len(rows)}")
    print(f"largest_step_ps = {run['largest_step_ps']:g}")
    print(f"max_step_ps = {run['largest_window_step_ps']:g}")
    print(f"expected_cycles = {stop_after - first_edge}")
    if mode == "settle":
        result = figures.settle_result(rows, step_cycles, FREF_HZ, count_right,
                                       run["lock_end_v"] > 0.5 * float(os.environ["SIGNOFF_VDD"]),
                                       FREQUENCY_LIMIT_KHZ)
        print(f"locked = {result['locked']}")
        print(f"residual_steps = {result['residual_steps']:.3f}")
        print(f"freq_error_khz = {abs(result['frequency_khz']):.2f}")
        print(f"codes_spanned = {result['codes_spanned']}")
        if result["lock_cycle"] is not None:
            print(f"lock_time_us = {result['lock_cycle'] / FREF_HZ * 1e6 + T_FREF_NS / 1e3:.3f}")
    else:
        planted = figures.planted_lateness(intervals, edge_rows[:acquired + TRANSISTOR_CYCLES], acquired,
                                           fitted["step"], step_cycles)
        planted_right = PLANTED_RANGE[0] <= planted <= PLANTED_RANGE[1]
        result = figures.transistor_result(edge_rows[acquired:], step_cycles, planted, TRANSISTOR_CYCLES)
        # The start frequency counts only if the codes held over its span
        held = [(edge_rows[edge]["fine_i"], edge_rows[edge]["fine_p"]) for edge in SPAN_CKR_EDGES]
        if any(codes != (fitted["presets"]["fine_i_init"], 64) for codes in held):
            raise RunError(f"the DCO codes moved inside the start-frequency span: {held}")
        # CKVD2 is the DCO frequency halved, and the offset is from f_dco / 2
        frequency_khz = 2 * run["start_ckvd2_offset_khz"]
        started = abs(frequency_khz) <= START_LIMIT_KHZ
        print(f"start_freq_error_khz = {abs(frequency_khz):.2f}")
        print(f"start_periods = {round(run['start_periods'])}")
        print(f"planted_steps = {planted:.2f}")
        print(f"locked = {int(result['locked'] and started and count_right and planted_right)}")
        print(f"count_errors = {result['count_errors']}")
        print(f"first_phe_steps = {result['first_phe_steps']:.2f}")
        print(f"error_falls = {result['error_falls']}")
        power = figures.read_figures(log, ["analog_power_mw"])["analog_power_mw"]
        print(f"power_mw = {power:.3f}")
    return rows


def settle_model_param(fitted, benches, transfer, corner, supply):
    """model.param for the settling run: the Verilog-A DCO's own lock point and fine
    steps, the DTC's per-cell transfer, TDC, divider and snapshot from the run's
    block benches, and the CKR delay read from the run itself. The step run is
    noiseless, so no noise deck runs here and every noise entry is off."""
    import model_fit
    dco, tdc = benches["dco"], benches["tdc"]
    params, presets = fitted["params"], fitted["presets"]
    inductance = params["l_eff"]
    dco_entries = {
        "l_eff_h": inductance,
        "c_fixed_f": 1 / ((2 * 3.141592653589793 * dco["f_all_off_ghz"] * 1e9) ** 2 * inductance),
        "c_coarse_f": [dco[f"c_coarse{bit}_ff"] * 1e-15 for bit in range(5)],
        "c_medium_f": [dco[f"c_medium{bit}_ff"] * 1e-15 for bit in range(5)],
        "c_fine_i_f": [params["c_fine_i"] * (1 << bit) for bit in range(7)],
        "c_fine_p_f": [params["c_fine_p"] * (1 << bit) for bit in range(7)],
        "lock_fine_i": fitted["fine_i"],
        "lock_freq_hz": CHANNEL_HZ + dco["lock_freq_error_khz"] * 1e3,
    }
    try:
        dtc_entries = model_fit.fit_dtc(benches["model_dtc"])
    except model_fit.FitError as error:
        raise RunError(str(error))
    thresholds = [tdc[f"t{index}_ps"] * 1e-12 for index in range(1, 9)]
    snapshot = model_fit.snapshot_params(benches["snapshot_tdc"], thresholds)
    ckr_delay = sum(row["ckr_delay"] for row in transfer) / len(transfer)
    logic = dict(presets, fcw=(presets["fcw_int"] << FCW_FRACTION_BITS) + presets["fcw_frac"],
                 coarse=params["coarse"], medium=params["medium"])
    entries = model_fit.model_entries(corner, supply, dco_entries, dco["pushing_mhz_per_v"] * 1e6,
                                      [-300.0, -300.0], COSIM_CODE_DELAY_S, params["t_ckvd2_ps"] * 1e-12,
                                      dtc_entries, 0.0, snapshot, thresholds, 0.0, ckr_delay, logic)
    return model_fit.param_text(entries, "the settling run's own block benches and its CKR delay")


def read_step_record(text):
    """The model's step record: the DCO phase error (s) of each cycle, by its header's columns."""
    columns = None
    errors = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            columns = line[1:].split()
            continue
        if not line.strip():
            continue
        if not columns or "cycle" not in columns or "phase_error_s" not in columns:
            raise figures.FigureError("the step record has no header naming cycle and phase_error_s")
        fields = line.split()
        if len(fields) != len(columns):
            raise figures.FigureError(f"step record line {number} has {len(fields)} fields, {len(columns)} expected")
        try:
            values = dict(zip(columns, fields))
            cycle = int(values["cycle"])
            error = float(values["phase_error_s"])
        except ValueError:
            raise figures.FigureError(f"step record line {number} is garbled")
        errors[cycle] = error
    if not errors:
        raise figures.FigureError("the step record is empty")
    return errors


def run_phase_errors(transfer, references, first, last, first_error, fcw, period_v):
    """The run's DCO phase error at each FREF edge from first to last, positive when late.
    e_n = e_a + T_v ((n - a) FCW - (k_n - k_a)) + (s_n - s_a), where k counts CKVD2 rises
    to the snapped edge and s is the snapped edge after its FREF edge, DTC delay plus
    interval less the snapshot's offset, which cancels."""
    delays = {row["cycle"]: row["dtc_delay"] + row["interval"] for row in transfer}
    between = {row["cycle"]: row["between"] for row in references}
    cycles = range(first, last + 1)
    missing = [cycle for cycle in cycles if cycle not in delays] + \
        [cycle for cycle in cycles if cycle > first and between.get(cycle, -1) < 0]
    if missing:
        raise figures.FigureError(f"the run lacks the transfer or CKVD2 count of cycles {sorted(set(missing))}")
    errors = {}
    count = 0
    for cycle in cycles:
        if cycle > first:
            count += between[cycle]
        errors[cycle] = (first_error + period_v * ((cycle - first) * fcw - count)
                         + delays[cycle] - delays[first])
    return errors


def step_error_pct(model, run, first, last):
    """100 rms(model - run) / rms(run) over cycles first to last."""
    cycles = range(first, last + 1)
    missing = [cycle for cycle in cycles if cycle not in model or cycle not in run]
    if missing:
        raise figures.FigureError(f"no phase error for cycles {missing} in one of the records")
    size = len(cycles)
    difference = (sum((model[cycle] - run[cycle]) ** 2 for cycle in cycles) / size) ** 0.5
    reference = (sum(run[cycle] ** 2 for cycle in cycles) / size) ** 0.5
    if reference <= 0:
        raise figures.FigureError("the run's phase error is zero throughout")
    return 100 * difference / reference


def model_agreement(folder, fitted, benches, rows, intervals, transfer, references, corner, supply):
    """Run the model's step from this run's start and compare the DCO phase errors."""
    import model_fit
    first = ACQUIRE_EDGE
    last = len(rows) + FIRST_CKR_EDGE - 1
    placed = [interval for cycle, _, interval in intervals if cycle == first]
    if len(placed) != 1 or placed[0] < 0:
        raise RunError(f"no single interval for the acquiring cycle {first}")

    # Read the further figures that the model needs from the benches' own logs
    benches = dict(benches)
    for name, names in MODEL_FIGURES.items():
        log = folder.parent / "benches" / name / "run.log"
        if not log.is_file():
            raise RunError(f"no log of bench {name} at {log}")
        benches[name] = dict(benches[name], **figures.read_figures(log.read_text(), names))

    work = folder / "model"
    work.mkdir(parents=True, exist_ok=True)
    try:
        (work / "model.param").write_text(settle_model_param(fitted, benches, transfer, corner, supply))
    except model_fit.FitError as error:
        raise RunError(str(error))
    record = work / "step_record.txt"
    say(f"model step from FREF edge {first} at {placed[0] * 1e12:.2f} ps, cycles to {last}")
    command = [str(MODEL), "step", "--params", str(work / "model.param"), "--record", str(record),
               "--cycles", str(last + 1), "--first-interval-ps", f"{placed[0] * 1e12:.4f}",
               "--acquire-edge", str(first), "--first-ckr-edge", str(FIRST_CKR_EDGE)]
    with open(work / "step.log", "w") as log_file:
        process = subprocess.Popen(command, cwd=work, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    if os.waitstatus_to_exitcode(status) != 0:
        raise RunError(f"the model's step run failed, see {work / 'step.log'}")
    model = read_step_record(record.read_text())
    lock_s = fitted["lock_ps"] * 1e-12
    run = run_phase_errors(transfer, references, first, last, placed[0] - lock_s, fitted["fcw"],
                           fitted["period_v"])
    (work / "run_phase_error.txt").write_text(
        "* cycle run_s model_s\n" + "".join(f"{cycle} {run[cycle]:.6e} {model.get(cycle, float('nan')):.6e}\n"
                                             for cycle in sorted(run)))
    print(f"step_error_pct = {step_error_pct(model, run, first, last):.2f}")
    print(f"step_cycles_compared = {last - first + 1}")
    print(f"step_run_final_ps = {run[last] * 1e12:.2f}")
    print(f"step_model_final_ps = {model[last] * 1e12:.2f}")
    print(f"model_cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="haisnap closed-loop runs")
    parser.add_argument("mode", choices=["settle", "transistor"])
    parser.add_argument("--loop", choices=["closed", "open"], default="closed",
                        help="open holds the P and I paths (loop_on = 0)")
    parser.add_argument("--slice-ns", type=float, default=0.0,
                        help="run only this long and print the CPU time (0: the whole run)")
    parser.add_argument("--max-step-ps", type=float, default=8.0,
                        help="maximum step of the run and of the benches that fit it")
    parser.add_argument("--window", choices=["fref", "whole"], default="fref",
                        help="settling run: the maximum step only around each FREF edge, or everywhere")
    parser.add_argument("--cycles-after-acquisition", type=int, default=0,
                        help="stop this many reference cycles after acquisition (0: the whole run)")
    parser.add_argument("--params", default="",
                        help="part runs: the loop.param of an earlier run, beside its loop_presets.txt, "
                             "used with only the step changed and no block bench")
    args = parser.parse_args(argv)

    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDD"])
    whole_settle = (args.mode == "settle" and args.loop == "closed"
                    and not (args.slice_ns or args.cycles_after_acquisition or args.params))
    for needed in [COSIM_LIB] + ([DCO_OSDI] if args.mode == "settle" else []) + ([MODEL] if whole_settle else []):
        if not needed.is_file():
            raise RunError(f"{needed} is missing; run make build first")

    # Fit this corner's presets from its block benches, or take an earlier run's
    if args.params:
        if not (args.cycles_after_acquisition or args.slice_ns):
            raise RunError("a fixed parameter file serves part runs only")
        say(f"parameters of {args.params}, at a {args.max_step_ps:g} ps step")
        fitted = fixed_inputs(pathlib.Path(args.params), args.mode, args.max_step_ps, args.window)
        bench_cpu = {}
    else:
        names = ["dco", "divider", "dtc", "tdc"] if args.mode == "settle" else ["lock_codes", "dtc", "tdc"]
        # The model needs the snapshot's offset and missed-edge region and the DTC's
        # own transfer for its step run
        if whole_settle:
            names += ["snapshot_tdc", "model_dtc"]
        benches, bench_cpu = run_benches(names, env, args.max_step_ps)
        fitted = fit(args.mode, benches, args.loop == "open", args.max_step_ps, args.window)
    presets = fitted["presets"]
    if not args.params and args.mode == "transistor":
        lock = benches["lock_codes"]
        print(f"fit_lock_freq_error_khz = {lock['lock_freq_error_khz']:.2f}")
        print(f"fit_mean_step_ps = {lock['mean_step_ps']:.3f}")
        print(f"fit_shortened_step_pct = {lock['shortened_step_pct']:.2f}")
    say(f"lock codes coarse {fitted['params']['coarse']} medium {fitted['params']['medium']} "
        f"fine_i {fitted['fine_i']}; K {presets.get('dtc_k')} R {presets.get('dtc_r')} "
        f"tdc_gain {presets['tdc_gain']}; fine_i preset {presets['fine_i_init']}")

    # Run the deck
    if args.mode == "settle":
        t_stop = SETTLE_NS * 1e-9
    else:
        t_stop = T_FREF_NS * 1e-9 + (ACQUIRE_EDGE + TRANSISTOR_CYCLES - 1) / FREF_HZ + CKR_FALL_NS * 1e-9
    if args.cycles_after_acquisition:
        t_stop = T_FREF_NS * 1e-9 + (ACQUIRE_EDGE + args.cycles_after_acquisition) / FREF_HZ + CKR_FALL_NS * 1e-9
    if args.slice_ns:
        t_stop = args.slice_ns * 1e-9
    folder = work / args.mode
    write_inputs(folder, fitted, t_stop, supply)
    say(f"{args.mode} run to {t_stop * 1e9:.0f} ns")
    log, run_cpu = run_ngspice(folder, deck_text(BENCHES / f"{args.mode}.sp", env),
                               DCO_OSDI if args.mode == "settle" else None)
    # The run's own CPU, its block benches and its deck
    for name, seconds in bench_cpu.items():
        print(f"bench_cpu_{name}_s = {seconds:.1f}")
    print(f"bench_cpu_s = {sum(bench_cpu.values()):.1f}")
    print(f"run_cpu_s = {run_cpu:.1f}")
    print(f"cpu_s = {sum(bench_cpu.values()) + run_cpu:.1f}")
    if args.slice_ns:
        return 0
    if args.cycles_after_acquisition:
        say(f"part run of {args.cycles_after_acquisition} cycles past acquisition: its trace and "
            f"intervals are in {folder}, and it is not judged")
        return 0

    # Judge the cycles
    rows = figures.read_cycle_log((folder / "loop_trace.txt").read_text())
    intervals = figures.read_intervals((folder / "intervals.txt").read_text())
    references = figures.read_references((folder / "references.txt").read_text())
    rows = judge(args.mode, fitted, log, rows, intervals, references, t_stop)

    # Compare the model with the settling run
    if whole_settle:
        transfer = figures.read_transfer((folder / "transfer.txt").read_text())
        model_agreement(folder, fitted, benches, rows, intervals, transfer, references,
                        os.environ.get("SIGNOFF_CORNER", "tt"), supply)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, figures.FigureError) as error:
        print(f"closed_loop: error: {error}", file=sys.stderr)
        sys.exit(1)
