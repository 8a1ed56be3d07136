#!/usr/bin/env python3
# Divider sense edge test

import os
import pathlib
import re
import sys

# Keep the run's files inside its own folder, so no bytecode cache beside the scripts
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import closed_loop  # noqa: E402
import loop_figures as figures  # noqa: E402

SLICE_NS = 100.0
MAX_STEP_PS = 8.0
STANDIN = "divider_counter_standin"
SENSES = {"single": STANDIN, "differential": STANDIN + "_differential"}
EVENT_NODE = "xclocks.half"
EVENTS_BEGIN = "divider events"
EVENTS_END = "end of divider events"
EVENT_LINE = re.compile(r"^\s*(\S+)\s+([01U])([srzu])\s*$")
SHIFT_LINE = re.compile(r"^place_shift_ps\s*=")


class Windows:
    """The DCO's windows of small steps, moved by the placement's shift after t_place."""

    def __init__(self, start, length, period, t_place, shift=0.0):
        self.start = start
        self.length = length
        self.period = period
        self.t_place = t_place
        self.shift = shift

    def holds(self, time):
        origin = self.start + (self.shift if time > self.t_place else 0.0)
        offset = (time - origin) % self.period
        return offset <= self.length


def say(message):
    sys.stdout.write(f"edge_senses: {message}\n")
    sys.stdout.flush()


def read_events(log):
    """The divider's toggles from the eprint between the markers, as (time, level) with
    the operating point's state left out. A missing, truncated or garbled list raises."""
    lines = log.splitlines()
    try:
        begin = lines.index(EVENTS_BEGIN)
    except ValueError:
        raise figures.FigureError("the log holds no divider events")
    try:
        end = lines.index(EVENTS_END, begin + 1)
    except ValueError:
        raise figures.FigureError("the divider events are truncated")
    part = [line.strip() for line in lines[begin + 1:end]]
    if EVENT_NODE not in part:
        raise figures.FigureError(f"the divider events do not name {EVENT_NODE}")
    first = part.index(EVENT_NODE) + 1
    if "**** Messages ****" not in part[first:]:
        raise figures.FigureError("the divider events are truncated")
    last = part.index("**** Messages ****", first)

    # read every record, each a time and a state
    records = []
    for line in part[first:last]:
        if not line:
            continue
        match = EVENT_LINE.match(line)
        if not match:
            raise figures.FigureError(f"garbled divider event: {line}")
        try:
            time = float(match.group(1))
        except ValueError:
            raise figures.FigureError(f"garbled divider event: {line}")
        if match.group(2) == "U":
            raise figures.FigureError(f"the divider state is unknown at {time:g} s")
        if records and time < records[-1][0]:
            raise figures.FigureError(f"divider events out of order at {time:g} s")
        records.append((time, int(match.group(2))))
    if not records:
        raise figures.FigureError("the divider events list no record")

    # keep the changes of state after the operating point
    edges = []
    level = records[0][1]
    for time, state in records[1:]:
        if state != level and time > 0:
            edges.append((time, state))
        level = state
    if not edges:
        raise figures.FigureError("the divider never toggled")
    return edges


def read_shift(log):
    """The placement's shift in seconds, 0 when the run ended before the placement."""
    if not any(SHIFT_LINE.match(line) for line in log.splitlines()):
        return 0.0
    return figures.read_figures(log, ["place_shift_ps"])["place_shift_ps"] * 1e-12


def compare(single, differential, single_windows, differential_windows, tolerance):
    """Pair every in-window edge of the one-input run with the nearest edge of the
    differential run. An edge with no partner within tolerance, or with a partner of the
    other direction, is a mismatch, and so is an in-window differential edge left over."""
    used = set()
    mismatches = 0
    differences = []
    inside = [edge for edge in single if single_windows.holds(edge[0])]
    for time, level in inside:
        nearest = None
        for index, (other, _) in enumerate(differential):
            if index not in used and abs(other - time) <= tolerance:
                if nearest is None or abs(other - time) < abs(differential[nearest][0] - time):
                    nearest = index
        if nearest is None:
            mismatches += 1
            continue
        used.add(nearest)
        if differential[nearest][1] != level:
            mismatches += 1
            continue
        differences.append(abs(differential[nearest][0] - time))
    mismatches += sum(1 for index, (time, _) in enumerate(differential)
                      if index not in used and differential_windows.holds(time))

    # find the first rise of each run
    rises = [next((time for time, level in edges if level == 1), None) for edges in (single, differential)]
    if None in rises:
        raise figures.FigureError("a run has no CKVD2 rise")
    if not inside:
        raise figures.FigureError("no CKVD2 edge lies inside the windows")
    return {"edges_in_window": len(inside), "mismatches": mismatches,
            "diff_ps": max(differences, default=0.0) * 1e12,
            "first_rise_diff_ps": abs(rises[0] - rises[1]) * 1e12}


def figure_lines(result):
    return [f"ckvd2_edges_in_window = {result['edges_in_window']}",
            f"ckvd2_edge_sense_mismatches = {result['mismatches']}",
            f"ckvd2_edge_sense_diff_ps = {result['diff_ps']:.4f}",
            f"first_ckvd2_rise_diff_ps = {result['first_rise_diff_ps']:.4f}"]


def edge_deck(env, standin):
    """The settling deck with the given stand-in, its report replaced by the divider's events."""
    text = closed_loop.deck_text(closed_loop.BENCHES / "settle.sp", env)
    instance = re.compile(rf"^(Xclocks[ \t].*[ \t]){STANDIN}[ \t]*$", re.MULTILINE)
    report = re.compile(r"^source[ \t]+\S*/loop_report\.ngs[ \t]*$", re.MULTILINE)
    if len(instance.findall(text)) != 1 or len(report.findall(text)) != 1:
        raise closed_loop.RunError("benches/settle.sp no longer has one Xclocks stand-in and one report")
    if not re.search(r"^save\b.*\bckvd2\b", text, re.MULTILINE):
        raise closed_loop.RunError("benches/settle.sp no longer saves ckvd2")
    events = f'echo "{EVENTS_BEGIN}"\neprint {EVENT_NODE}\necho "{EVENTS_END}"'

    # Print the events on both ways out: past the placement, and a run that ended before it
    text = re.sub(r"^([ \t]*)rusage all[ \t]*$", lambda match: "\n".join(
        match.group(1) + line for line in events.splitlines() + ["rusage all"]), text, flags=re.MULTILINE)
    text = report.sub(lambda match: events + "\nrusage all", text)
    return instance.sub(lambda match: match.group(1) + standin, text)


def main():
    env = closed_loop.environment()
    work = pathlib.Path(env["SIGNOFF_DIR"])
    supply = float(env["SIGNOFF_VDD"])
    for needed in (closed_loop.COSIM_LIB, closed_loop.DCO_OSDI):
        if not needed.is_file():
            raise closed_loop.RunError(f"{needed} is missing; run make build first")

    # Fit the settling run from this corner's block benches
    benches, bench_cpu = closed_loop.run_benches(["dco", "divider", "dtc", "tdc"], env, MAX_STEP_PS)
    fitted = closed_loop.fit("settle", benches, False, MAX_STEP_PS, "fref")

    # Run the slice with each sense, one after another
    logs = {}
    windows = {}
    run_cpu = {}
    for name, standin in SENSES.items():
        folder = work / name
        closed_loop.write_inputs(folder, fitted, SLICE_NS * 1e-9, supply)
        say(f"settling slice to {SLICE_NS:g} ns with {standin}")
        logs[name], run_cpu[name] = closed_loop.run_ngspice(folder, edge_deck(env, standin),
                                                            closed_loop.DCO_OSDI)
        say(f"slice with {standin} took {run_cpu[name]:.1f} s of CPU")
        params = figures.read_params((folder / "loop.param").read_text())
        windows[name] = Windows(params["window_start"], params["window_length"], params["fref_period"],
                                params["t_place"], read_shift(logs[name]))
    # Toggles come one CKV period apart, so a partner lies within half of one
    tolerance = 0.25 * params["period_v"]

    # Compare the edges
    edges = {name: read_events(log) for name, log in logs.items()}
    for name in SENSES:
        say(f"{len(edges[name])} divider toggles with the {name} sense, "
            f"placement shift {windows[name].shift * 1e12:.3f} ps")
    result = compare(edges["single"], edges["differential"], windows["single"], windows["differential"],
                     tolerance)
    for line in figure_lines(result):
        print(line)
    for name, seconds in bench_cpu.items():
        print(f"bench_cpu_{name}_s = {seconds:.1f}")
    for name, seconds in run_cpu.items():
        print(f"run_cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {sum(bench_cpu.values()) + sum(run_cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (closed_loop.RunError, figures.FigureError) as error:
        print(f"edge_senses: error: {error}", file=sys.stderr)
        sys.exit(1)
