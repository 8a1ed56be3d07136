#!/usr/bin/env python3
# Closed-loop runs

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop_figures as figures  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
COSIM_LIB = BUILD / "sim" / "loop_cosim.so"
DCO_OSDI = BUILD / "behavioural" / "dco_va.osdi"

FREF_HZ = 48e6
CHANNEL_HZ = 2440e6
FCW_FRACTION_BITS = 19
MAX_STEP_PS = 4
LOCK_CODE = 5
P_GAIN = 0b11000       # Kp = 1.5 * 2^8 = 384
I_GAIN = 0b00011       # Ki = 2^3 = 8
PRESET_OFFSET = 3      # fine_i codes off the fitted lock code
SETTLE_LEAD_PS = 20.0  # reference ahead of the lock point
LATE_STEPS = 2.5       # transistor run, DCO late by this many TDC steps
RESET_NS = 30.0
ACQUIRE_CKR = 5        # CKR edge after reset release on which phase is acquired
SETTLE_NS = 1500.0
TRANSISTOR_CYCLES = 10

BENCH_FIGURES = {
    "dco": figures.DCO_FIGURES + ["fine_p_step_khz_fi64", "max_step_ps"],
    "divider": ["t_ckvd2_ps", "t_cnt_settle_ps", "ckvd2_rise_ps", "cnt_rise_ps", "max_step_ps"],
    "dtc": ["cell_ps", "lsb_ps", "offset_ps", "max_step_ps"],
    "tdc": ["t1_ps", "t5_ps", "t6_ps", "t8_ps", "max_step_ps"],
}


class RunError(Exception):
    pass


def say(message):
    print(f"closed_loop: {message}", flush=True)


def bus(name, width):
    return " ".join(f"{name}{bit}" for bit in range(width - 1, -1, -1))


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError("run this script as a signoff command bench; missing " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def run_ngspice(folder, deck_text, osdi=None):
    """Write run.sp in folder, run ngspice in batch mode, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    init = pathlib.Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not init.is_file():
        raise RunError(f"no .spiceinit at {init}")
    lines = init.read_text()
    if osdi:
        lines += f"osdi {osdi}\n"
    lines += "set num_threads=1\n"
    (folder / ".spiceinit").write_text(lines)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2")
    started = time.process_time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    cpu = resource_cpu()
    (folder / "run.log").write_text(result.stdout)
    if result.returncode != 0:
        raise RunError(f"ngspice failed in {folder} (exit {result.returncode})")
    for line in result.stdout.splitlines():
        if re.match(r"^\s*(error|Error)\b", line) and "no error" not in line:
            raise RunError(f"ngspice reported '{line.strip()}' in {folder}")
    del started
    return result.stdout, cpu


def resource_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def assemble(title, body, header, netlist, includes=()):
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body


def bench_deck(name, header, netlist):
    """A block bench as signoff runs it, with relative includes made absolute."""
    path = ROOT / "benches" / f"{name}.sp"
    text = path.read_text().splitlines()
    body = []
    for line in text[1:]:
        match = re.match(r"^(\.include\s+)(\S+)(.*)$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(2)):
            line = match.group(1) + str((path.parent / match.group(2)).resolve()) + match.group(3)
        body.append(line)
    return assemble(text[0], "\n".join(body) + "\n", header, netlist)


def run_benches(names, env, folder):
    results = {}
    for name in names:
        say(f"block bench {name}")
        log, _ = run_ngspice(folder / name, bench_deck(name, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
        results[name] = figures.read_figures(log, BENCH_FIGURES[name])
        if results[name]["max_step_ps"] != MAX_STEP_PS:
            raise RunError(f"bench {name} used a {results[name]['max_step_ps']} ps step, not {MAX_STEP_PS}")
    return results


def fit(benches):
    """Channel, lock codes and logic presets from the block benches of this corner."""
    fcw_code = round(CHANNEL_HZ / (2 * FREF_HZ) * 2 ** FCW_FRACTION_BITS)
    fcw = fcw_code / 2 ** FCW_FRACTION_BITS
    f_dco = 2 * FREF_HZ * fcw
    period_v = 1 / (f_dco / 2)
    dco = benches["dco"]
    codes = figures.lock_codes(dco, f_dco)
    dtc = benches["dtc"]
    tdc = benches["tdc"]
    step = (tdc["t8_ps"] - tdc["t1_ps"]) / 7 * 1e-12
    presets = {
        "fcw_int": fcw_code >> FCW_FRACTION_BITS,
        "fcw_frac": fcw_code & (2 ** FCW_FRACTION_BITS - 1),
        "p_gain": P_GAIN,
        "i_gain": I_GAIN,
        "loop_on": 1,
        "dtc_k": round(period_v / (dtc["lsb_ps"] * 1e-12)),
        "dtc_r": round(dtc["cell_ps"] / dtc["lsb_ps"] * 16),
        "tdc_gain": round(step / period_v * 65536),
        "lock_code": LOCK_CODE,
        "fine_i_init": round(codes["fine_i"]),
    }
    if not 0 < presets["dtc_k"] < 1024 or not 0 < presets["dtc_r"] < 2048:
        raise RunError(f"DTC presets out of range: K {presets['dtc_k']}, R {presets['dtc_r']}")
    # Lock point: the middle of code 5, from the TDC bench's transitions
    lock_ps = 0.5 * (tdc["t5_ps"] + tdc["t6_ps"])
    return {"fcw": fcw, "f_dco": f_dco, "period_v": period_v, "codes": codes, "presets": presets,
            "step": step, "lock_ps": lock_ps}


def write_presets(folder, presets):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop_presets.txt").write_text("".join(f"{value} {name}\n" for name, value in presets.items()))


def code_sources(prefix, name, value, width, supply):
    lines = []
    for bit in range(width):
        level = supply if value >> bit & 1 else 0
        lines.append(f"V{prefix}{bit} {name}{bit} 0 {level}")
    return lines


DRIVER = """
.subckt loop_driver_inv a y vdd vss wn=0.5u wp=1u
XMp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 ad={wp*0.34u} as={wp*0.34u} pd={2*wp+0.68u} ps={2*wp+0.68u}
XMn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 ad={wn*0.34u} as={wn*0.34u} pd={2*wn+0.68u} ps={2*wn+0.68u}
.ends loop_driver_inv

.subckt loop_driver in out vdd vss
Xfirst in mid vdd vss loop_driver_inv wn=0.5u wp=1u
Xsecond mid out vdd vss loop_driver_inv wn=1u wp=2u
.ends loop_driver
"""


def stimulus(t_fref_ns, supply):
    """Reference, reset and static controls, each through a kit driver or a resistor."""
    half_period = 0.5 / FREF_HZ
    return f"""
* supplies
Vanalog vdd 0 {supply}
Vdrive vdd_drive 0 {supply}

* reference, 48 MHz with 50 ps edges through a two-inverter driver
Vfref fref_source 0 pulse(0 {supply} {t_fref_ns}n 50p 50p {half_period - 50e-12} {1 / FREF_HZ})
Xfref fref_source fref vdd_drive 0 loop_driver

* reset released at {RESET_NS} ns
Vreset reset_source 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.05}n {supply})
Xreset reset_source rst_n vdd_drive 0 loop_driver

* enable through the register block's output resistance
Ven en_source 0 {supply}
Ren en_source en 2k
"""


def static_codes(name, value, width, supply):
    lines = []
    for bit in range(width):
        level = supply if value >> bit & 1 else 0
        lines.append(f"V{name}{bit} {name}{bit}_source 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_source {name}{bit} 2k")
    return "\n".join(lines)


LOGIC = """
* loop logic, Verilated, with its bridges
Xlogic vdd_drive 0 ckr fref rst_n {tdc_q} {phv}
+ {fine_i} {fine_p}
+ {dtc_sel}
+ {dtc_fine} lock settled loop_logic
""".format(tdc_q=bus("tdc_q", 8), phv=bus("phv", 6), fine_i=bus("fine_i", 7), fine_p=bus("fine_p", 7),
           dtc_sel=bus("dtc_sel", 16), dtc_fine=bus("dtc_fine", 6))


def settle_deck(fitted, benches, t_fref_ns, stop_ns, supply, probes, power_from_ns=RESET_NS):
    dco = benches["dco"]
    divider = benches["divider"]
    codes = fitted["codes"]
    c_base = figures.band_capacitance(dco, codes["coarse"], codes["medium"])
    body = DRIVER + stimulus(t_fref_ns, supply) + f"""
* DCO stand-in, fitted to the dco bench at coarse {codes['coarse']}, medium {codes['medium']}
Ndco {bus('fine_i', 7)} {bus('fine_p', 7)} ckv_p ckv_n dco_fit
.model dco_fit dco_va l_eff={dco['l_eff_nh'] * 1e-9} c_base={c_base} c_fine_i={dco['c_fine_i_lsb_af'] * 1e-18}
+ c_fine_p={dco['c_fine_p_lsb_af'] * 1e-18} phase0=0 vdd={supply}
Xradio_p ckv_p 0 cap_cmim w=5.75u l=5.75u
Xradio_n ckv_n 0 cap_cmim w=5.75u l=5.75u

* divider and counter stand-ins, fitted to the divider bench
Xdivider vdd 0 ckv_p ckv_n ckvd2 ckvd2_b divider_standin
+ t_ckvd2_ps={divider['t_ckvd2_ps']} ckvd2_rise_ps={divider['ckvd2_rise_ps']}
Xcounter vdd 0 ckvd2 {bus('cnt', 6)} counter_standin
+ t_cnt_settle_ps={divider['t_cnt_settle_ps']} cnt_rise_ps={divider['cnt_rise_ps']}

* DTC, snapshot, TDC and retimer on transistors
Xdtc vdd 0 fref {bus('dtc_sel', 16)}
+ {bus('dtc_fine', 6)} fref_dly dtc
Xsnapshot vdd 0 fref_dly ckvd2 ckvd2_s start snapshot
Xtdc vdd 0 start ckvd2_s {bus('therm', 8)} tdc
Xretimer vdd 0 en ckvd2 ckvd2_s {bus('therm', 8)} {bus('cnt', 6)}
+ ckr {bus('tdc_q', 8)} {bus('phv', 6)} retimer
""" + LOGIC + control(stop_ns, supply, probes, "vanalog", power_from_ns)
    includes = [ROOT / "behavioural" / "standins.spice", ROOT / "sim" / "loop_logic.spice"]
    return body, includes


def start_states(supply):
    """The divider bench's initial states of the dynamic divider and counter, moved into the top."""
    lines = []
    for line in (ROOT / "benches" / "divider.sp").read_text().splitlines():
        if line.lower().startswith(".ic"):
            line = line.replace("v(x", "v(xtop.x").replace("{vdd}", f"{supply}")
            if "{" in line:
                raise RunError(f"cannot move '{line}' into the transistor run")
            lines.append(line)
    if not lines:
        raise RunError("the divider bench sets no initial state")
    return "\n".join(lines)


def transistor_deck(fitted, t_fref_ns, stop_ns, supply, probes, power_from_ns=RESET_NS, tail=8):
    codes = fitted["codes"]
    fine_i = fitted["presets"]["fine_i_init"]
    body = DRIVER + stimulus(t_fref_ns, supply) + f"""
* bank and tail codes held by the register block
{static_codes('coarse', codes['coarse'], 5, supply)}
{static_codes('medium', codes['medium'], 5, supply)}
{static_codes('tail', tail, 4, supply)}

* every analog block on transistors, with the coil
Xtop vdd 0 fref en {bus('coarse', 5)} {bus('medium', 5)}
+ {bus('fine_i', 7)} {bus('fine_p', 7)} {bus('tail', 4)}
+ {bus('dtc_sel', 16)} {bus('dtc_fine', 6)}
+ ckr {bus('tdc_q', 8)} {bus('phv', 6)} ckv_p ckv_n haisnap_analog
Xradio_p ckv_p 0 cap_cmim w=5.75u l=5.75u
Xradio_n ckv_n 0 cap_cmim w=5.75u l=5.75u
.ic v(xtop.tank_p)={supply * 0.5 + 0.3:.4f} v(xtop.tank_n)={supply * 0.5 - 0.3:.4f}
{start_states(supply)}
""" + LOGIC + control(stop_ns, supply, probes, "vanalog", power_from_ns)
    del fine_i
    includes = [ROOT / "circuits" / "coil.spice", ROOT / "circuits" / "haisnap_analog.spice",
                ROOT / "sim" / "loop_logic.spice"]
    return body, includes


def control(stop_ns, supply, probes, supply_source, power_from_ns):
    """Transient, then the waveforms that place the reference, and the analog supply's power."""
    lines = [".options method=trap", ".control", "set noaskquit",
             f"save {' '.join(probes)} v(rst_n) i({supply_source})",
             f"tran 1p {stop_ns}n 0 {MAX_STEP_PS}p", "rusage time"]
    if probes:
        lines += ["set wr_singlescale", "set wr_vecnames", f"wrdata edges.txt {' '.join(probes)} v(rst_n)"]
    lines += [f"let supply_current = 0",
             f"meas tran supply_current avg i({supply_source}) from={power_from_ns}n to={stop_ns}n",
             f"echo \"supply_current_a = $&supply_current\"",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, deck, includes, presets, osdi, title):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("loop_trace.txt", "edges.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    write_presets(folder, presets)
    link = folder / "loop_cosim.so"
    link.unlink(missing_ok=True)
    link.symlink_to(COSIM_LIB)
    env = environment()
    text = assemble(title, deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], includes)
    before = resource_cpu()
    log, after = run_ngspice(folder, text, osdi)
    return log, after - before


def place_reference(mode, fitted, benches, presets, target_ps, folder, supply):
    """Run to the acquiring CKR edge, then move FREF so that START leads the snapped edge by target_ps."""
    t_fref = 2.0
    stop_ns = RESET_NS + (ACQUIRE_CKR + 1.5) / FREF_HZ * 1e9
    if mode == "settle":
        probes = ["v(ckr)", "v(start)", "v(ckvd2_s)", "v(ckvd2)"]
        deck, includes = settle_deck(fitted, benches, t_fref, stop_ns, supply, probes)
    else:
        probes = ["v(ckr)", "v(xtop.start)", "v(xtop.ckvd2_s)", "v(xtop.ckvd2)"]
        deck, includes = transistor_deck(fitted, t_fref, stop_ns, supply, probes)
    say(f"{mode}: placing the reference, {stop_ns:.0f} ns")
    _, cpu = simulate(folder, deck, includes, presets, DCO_OSDI if mode == "settle" else None,
                      f"haisnap {mode} run, reference placement")
    waves = figures.read_waveforms((folder / "edges.txt").read_text())
    times = waves[list(waves)[0]]
    half = supply / 2
    ckr, start, stop, ckvd2 = (figures.rising_crossings(times, waves[probe], half) for probe in probes)
    release = figures.rising_crossings(times, waves["v(rst_n)"], half)
    if len(release) != 1:
        raise RunError(f"reset released {len(release)} times in the placement run")
    interval, ckr_time = figures.acquisition_interval(ckr, start, stop, release[0], ACQUIRE_CKR)
    ckr_edges = sum(1 for time in ckr if time <= ckr_time)
    periods = [later - earlier for earlier, later in zip(ckvd2, ckvd2[1:]) if later < ckr_time]
    if len(periods) < 20:
        raise RunError("too few CKVD2 edges to measure the DCO frequency")
    period = sum(periods[-20:]) / 20
    shift = figures.wrap(interval - target_ps * 1e-12, fitted["period_v"])
    return {"t_fref": t_fref + shift * 1e9, "interval_ps": interval * 1e12, "ckr_edges": ckr_edges,
            "ckr_time": ckr_time + shift, "f_dco_measured": 2 / period, "cpu": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(description="haisnap closed-loop runs")
    parser.add_argument("mode", choices=["settle", "transistor"])
    parser.add_argument("--loop", choices=["closed", "open"], default="closed",
                        help="open holds the P and I paths (loop_on = 0)")
    parser.add_argument("--slice-ns", type=float, default=0.0, help="run only this long, to time the run (0: the whole run)")
    args = parser.parse_args(argv)

    env = environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDD"])
    for needed in [COSIM_LIB] + ([DCO_OSDI] if args.mode == "settle" else []):
        if not needed.is_file():
            raise RunError(f"{needed} is missing; run make build first")

    # Run the block benches this corner needs
    names = ["dco", "divider", "dtc", "tdc"] if args.mode == "settle" else ["dco", "dtc", "tdc"]
    benches = run_benches(names, env, work / "benches")
    fitted = fit(benches)
    presets = dict(fitted["presets"])
    step_ps = fitted["step"] * 1e12
    codes = fitted["codes"]
    say(f"lock codes coarse {codes['coarse']} medium {codes['medium']} fine_i {codes['fine_i']:.2f}; "
        f"K {presets['dtc_k']} R {presets['dtc_r']} tdc_gain {presets['tdc_gain']}")

    # Start off lock: fine_i 3 codes high (DCO slow) and the reference 20 ps ahead,
    # or, for the transistor run, lock codes and the DCO 2.5 TDC steps late
    if args.mode == "settle":
        presets["fine_i_init"] = round(codes["fine_i"]) + PRESET_OFFSET
        target_ps = fitted["lock_ps"] + SETTLE_LEAD_PS
    else:
        target_ps = fitted["lock_ps"] + LATE_STEPS * step_ps
    if args.loop == "open":
        presets["loop_on"] = 0
    placement = place_reference(args.mode, fitted, benches, presets, target_ps, work / args.mode / "place", supply)
    say(f"placement: START to snapped edge {placement['interval_ps']:.1f} ps, FREF moved to "
        f"{placement['t_fref']:.4f} ns, acquisition on CKR edge {placement['ckr_edges']}")

    # Run the loop
    if args.mode == "settle":
        stop_ns = SETTLE_NS
        judged_from_ns = RESET_NS
    else:
        stop_ns = placement["ckr_time"] * 1e9 + TRANSISTOR_CYCLES / FREF_HZ * 1e9 + 2.0
        judged_from_ns = placement["ckr_time"] * 1e9
    if args.slice_ns:
        stop_ns = args.slice_ns
    if args.mode == "settle":
        deck, includes = settle_deck(fitted, benches, placement["t_fref"], stop_ns, supply, [], judged_from_ns)
    else:
        deck, includes = transistor_deck(fitted, placement["t_fref"], stop_ns, supply, [], judged_from_ns)
    say(f"{args.mode}: {stop_ns:.0f} ns")
    log, cpu = simulate(work / args.mode / "run", deck, includes, presets,
                        DCO_OSDI if args.mode == "settle" else None, f"haisnap {args.mode} run")
    print(f"cpu_s = {cpu:.1f}")
    print(f"placement_cpu_s = {placement['cpu']:.1f}")
    if args.slice_ns:
        print(f"slice_ns = {stop_ns:.0f}")
        return 0

    # Judge the cycles from the trace
    rows = figures.read_cycle_log((work / args.mode / "run" / "loop_trace.txt").read_text())
    step_cycles = presets["tdc_gain"] / 65536.0
    acquired = placement["ckr_edges"] - 1
    first = rows[acquired]
    print(f"first_phe_ps = {first['phe'] * fitted['period_v'] * 1e12:.2f}")
    print(f"first_code = {first['code']}")
    print(f"freq_error_khz = {(placement['f_dco_measured'] - fitted['f_dco']) / 1e3:.1f}")
    print(f"max_step_ps = {MAX_STEP_PS}")
    if args.mode == "settle":
        result = figures.settle_result(rows, step_cycles)
        print(f"locked = {result['locked']}")
        print(f"residual_steps = {result['residual_steps']:.3f}")
        print(f"cycles = {len(rows)}")
        if result["lock_cycle"] is not None:
            lock_us = (placement["t_fref"] * 1e-9 + result["lock_cycle"] / FREF_HZ) * 1e6
            print(f"lock_time_us = {lock_us:.3f}")
    else:
        result = figures.transistor_result(rows[acquired:], step_cycles, TRANSISTOR_CYCLES)
        current = figures.read_figures(log, ["supply_current_a"])["supply_current_a"]
        print(f"locked = {result['locked']}")
        print(f"count_errors = {result['count_errors']}")
        print(f"correction_sign_right = {result['correction_sign_right']}")
        print(f"power_mw = {-current * supply * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, figures.FigureError) as error:
        print(f"closed_loop: error: {error}", file=sys.stderr)
        sys.exit(1)
