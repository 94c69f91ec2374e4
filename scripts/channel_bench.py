#!/usr/bin/env python3
"""Whole-channel bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from array import array
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ELECTRON = 1.602176634e-19
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


# output parsing

def read_values(text, names):
    """Values of 'name = number' lines (meas and print) for each wanted name; the last one wins."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
    return found


def read_curve(path):
    """Two columns (input, output) from wrdata; the input must rise."""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise BenchError(f"{path}: cannot read '{line}'")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise BenchError(f"{path}: cannot read '{line}'") from None
    if len(rows) < 3:
        raise BenchError(f"{path}: fewer than three points")
    if any(b[0] <= a[0] for a, b in zip(rows, rows[1:])):
        raise BenchError(f"{path}: the input does not rise")
    return rows


# reconstruction

def invert_curve(curve, output):
    """Input voltage that gives this output, by linear interpolation of a monotonic curve."""
    rising = curve[-1][1] > curve[0][1]
    for (x0, y0), (x1, y1) in zip(curve, curve[1:]):
        if (y1 > y0) != rising or y1 == y0:
            raise BenchError("the residue curve is not monotonic")
        low, high = (y0, y1) if rising else (y1, y0)
        if low <= output <= high:
            return x0 + (output - y0) * (x1 - x0) / (y1 - y0)
    raise BenchError(f"residue output {output:.4f} V lies outside the measured curve")


def decode_count(bits, overflow, logic_high):
    """Fold count from the captured outputs, OVERFLOW as the ninth bit."""
    if len(bits) != 8:
        raise BenchError("COUNT needs eight bits")
    levels = list(bits) + [overflow]
    for level in levels:
        if not -0.1 * logic_high < level < 1.1 * logic_high:
            raise BenchError(f"output level {level:.3f} V is outside the supply")
        if 0.2 * logic_high < level < 0.8 * logic_high:
            raise BenchError(f"output level {level:.3f} V is not a logic level")
    return sum(1 << index for index, level in enumerate(levels) if level > logic_high / 2)


def reconstruct(count, qpkt, cf_eff, v_base, v_end):
    """Q = N Qpkt + Cf_eff (V_end - V_base)."""
    return count * qpkt + cf_eff * (v_end - v_base)


def ideal_count(charge, qpkt, cf_eff, threshold, v_base):
    """Folds of an ideal folding integrator that starts at v_base and folds at threshold."""
    first = cf_eff * (threshold - v_base)
    if charge < first:
        return 0
    return 1 + math.floor((charge - first) / qpkt)


def packet_charge(current, t_first, t_last, folds):
    """In steady state the input charge between two folds equals one packet."""
    if folds <= 0 or t_last <= t_first:
        raise BenchError("fold times are not in order")
    return current * (t_last - t_first) / folds


# decks and runs

def deck_text(template, header, netlist, overrides=None, files=None):
    """Deck of a template with its header, netlist, parameter overrides and run files ($NAME)."""
    text = Path(template).read_text()
    text = text.replace("$HEADER", str(header)).replace("$NETLIST", str(netlist))
    for name, value in (files or {}).items():
        text = text.replace(f"${name}", str(value))
    text = text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))

    # Resolve includes beside the deck; any other relative include is written in the run folder.
    folder = Path(template).resolve().parent

    def resolve(match):
        beside = (folder / match.group(1)).resolve()
        return f".include {beside}" if beside.exists() else match.group(0)

    text = re.sub(r"(?m)^\.include\s+(?!/)(\S+)", resolve, text)
    lines = text.split("\n")
    if not lines[0].startswith("*"):
        raise BenchError(f"{template} has no title line")
    if "$HEADER" not in Path(template).read_text():
        lines[1:1] = [f".include {header}", f".include {netlist}"]
    text = "\n".join(lines)
    for name, value in (overrides or {}).items():
        text, done = re.subn(rf"(?m)^(\.param\b.*\b{name})=\S+", rf"\g<1>={value}", text)
        if not done:
            raise BenchError(f"{template} has no .param {name}")
    return text


def start(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = open(folder / f"{name}.log", "w")
    print(f"channel: starting {name}", flush=True)
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT), deck


def run_cost(text):
    """CPU seconds, timepoints and Newton iterations of a transient from rusage."""
    cost = {}
    for key, pattern in (("cpu_s", r"Total analysis time \(seconds\)\s*=\s*(\S+)"),
                         ("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                         ("iterations", r"Transient iterations\s*=\s*(\d+)")):
        match = re.search(r"(?im)^\s*" + pattern, text)
        cost[key] = float(match.group(1)) if match else math.nan
    return cost


def stop_time(text):
    """Time at which a transient gave up, or None if it did not."""
    match = re.search(rf"(?i)timestep too small;\s*time\s*=\s*({NUMBER})", text)
    if match:
        return float(match.group(1))
    if re.search(r"(?i)simulation\(s\) aborted", text):
        return math.nan
    return None


def log_errors(text):
    """Error lines of an ngspice log."""
    return [line.strip() for line in text.splitlines()
            if re.search(r"^\s*(Error|ERROR|Fatal)\b|Unable to open|out of memory", line)]


def finish(process, deck):
    """Log of a finished run; a run that stopped raises BenchError with its stop time."""
    process.wait()
    text = deck.with_suffix(".log").read_text(errors="replace")
    stopped = stop_time(text)
    if stopped is not None:
        raise BenchError(f"{deck.stem} stopped at {stopped * 1e6:.4f} us ('timestep too small')")
    errors = log_errors(text)
    if process.returncode or errors:
        raise BenchError(f"{deck.name} failed: {(errors or ['exit code ' + str(process.returncode)])[0]}")
    print(f"channel: {deck.stem} done", flush=True)
    return text


# long runs of each case: name, parameter overrides; "restart_at" asks for one restart at a
# quiet moment before that time (the check that a restart leaves the result as it was)
CASES = {
    "window": {"package": {"package": 1}},
    "clean": {"clean": {"package": 0}},
    "flowing": {"package": {"package": 1, "t_stop": "6.9u", "q_in": "4p"}},
    "current": {"package": {"package": 1, "i_in": "0.55u"}},
    "pulses": {"package": {"package": 1, "pulses": 1, "n_pulse": 67, "q_pulse": "15f"}},
    "fast": {"package": {"package": 1, "i_in": "1.2u", "t_integrate_off": "3.467u", "t_stop": "4.267u"}},
    "range": {"package": {"package": 1, "q_in": "6.5p", "t_integrate_off": "14.8u", "t_stop": "15.6u"}},
    "restart": {"clean": {"package": 0}, "clean_restarted": {"package": 0, "restart_at": "3.3u"}},
    "window_coupling": {"package": {"package": 1}},
}
# cases that run the two-copy coupling deck after the long run, with the long run's fold phases
# The window case leaves it out: at the resolution that its row needs the deck costs more than
# CI's time allows.
COUPLING_CASES = ("window_coupling",)
# The deck's charge pulse crosses VRC about 1.7 ns after it starts, and the comparator answers its
# steep ramp about 1.5 ns sooner than the window's 5 mV/ns one.
PULSE_TO_CROSSING = 0.2e-9
CLOCK_PERIOD = 50e-9
# The ADC's previous sample steps here, after the base capture's handshake, which ends about 1.6 us
# into the window, and before the earliest end capture of the cases (the fast one, from 3.47 us).
PREVIOUS_STEP = 2.5e-6

# A run that stops is taken up again from the state of a quiet moment at least 20 ns before the
# stop, at most this many times a microsecond of the run: the ff_cold window took 10 in 6.6 us
# and 6.5 pC at tt 12 in 15.6 us.
RESTARTS_PER_US = 4
RESTART_BEFORE_STOP = 20e-9
# Nodes between a package resistor and its inductor are left free at a restart: the operating
# point then shorts the inductor, so its current is the one that the resistor's drop sets.
FREE_AT_RESTART = ("vddd_l", "vss_l")
# A restart needs no edge of these signals within EDGE_MARGIN of its moment.
EDGE_MARGIN = 2e-9
EDGE_NODES = ("xchan.fold", "xchan.phi1", "xchan.phi2", "xchan.cmp", "xchan.hold", "xchan.capture", "xchan.bypass",
              "xchan.int_rst", "sample_req", "sample_ack", "data_valid")
# Vectors that the measurement reads
MEASURED = ("res", "sample_ack", "data_valid", *[f"c{index}" for index in range(8)], "overflow", "overload",
            "xchan.hold", "xchan.out", "xchan.fold", "vddd_pin")


def injected_charge(case, t_end):
    """Charge that the input source delivers before the end capture."""
    if case == "flowing":
        return 0.5e-6 * (t_end - 1.6e-6 - 0.5e-9)
    if case == "pulses":
        values = CASES["pulses"]["package"]
        return values["n_pulse"] * si_value(values["q_pulse"])
    return si_value(next(iter(CASES[case].values())).get("q_in", "2p"))


# parameters and time-dependent sources

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_value(word):
    """A SPICE number with its scale suffix: 1.6u, 15f, 67."""
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumkg])?[a-z]*", word.strip().lower())
    if not match:
        raise BenchError(f"cannot read '{word}' as a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_params(text):
    """Values of the .param lines of a deck whose values are plain numbers."""
    params = {}
    for line in text.splitlines():
        if re.match(r"(?i)^\.param\b", line):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                if not value.startswith("{"):
                    params[name.lower()] = si_value(value)
    return params


def pwl_from(points, t0):
    """A piecewise-linear source from t0 on, as a pwl() or a constant: (time, value) corners with
    SPICE values; t0 must lie on a flat part."""
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta < t0 < tb and va != vb:
            raise BenchError(f"a restart at {t0 * 1e9:.1f} ns falls inside an edge of a source")
    before = [value for time, value in points if time <= t0]
    after = [(time - t0, value) for time, value in points if time > t0]
    if not after:
        return before[-1]
    corners = [(0.0, before[-1])] + after if after[0][0] > 0 else after
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in corners) + ")"


def next_edge(first, period, t0):
    """Delay from t0 to the next start of a pulse train that began at first."""
    if t0 <= first:
        return first - t0
    return first + period * math.ceil((t0 - first) / period - 1e-6) - t0


def pwl_sources(p):
    """The piecewise-linear sources as (time, value) corners in the window's time: RST_N rises
    at 100 ns, INTEGRATE at 150 ns and falls at t_integrate_off, the ADC's previous sample steps
    from 0.9 V to 0.4 V at PREVIOUS_STEP, and without pulses the input carries q_in at i_in from
    t_in with 1 ns edges."""
    t_edge = p["t_edge"]
    sources = {"vrst rst_src 0": [(0, 0), (100e-9, 0), (100e-9 + t_edge, "{vddd}")],
               "vint int_src 0": [(0, 0), (150e-9, 0), (150e-9 + t_edge, "{vddd}"),
                                  (p["t_integrate_off"], "{vddd}"), (p["t_integrate_off"] + t_edge, 0)],
               "vprevious previous_sample 0": [(0, 0.9), (PREVIOUS_STEP, 0.9), (PREVIOUS_STEP + 1e-9, 0.4)]}
    if not p["pulses"]:
        t_flow = p["q_in"] / p["i_in"]
        sources["iin in 0"] = [(0, 0), (p["t_in"], 0), (p["t_in"] + 1e-9, "{i_in}"), (p["t_in"] + t_flow, "{i_in}"),
                               (p["t_in"] + t_flow + 1e-9, 0)]
    return sources


def source_corners(p):
    """Corner times of the time-dependent sources, in the window's time."""
    return [time for corners in pwl_sources(p).values() for time, _ in corners[1:]]


def clock_line(p, t0):
    """The bench clock from t0 on: it rises at 20 ns and every 50 ns after, high for 25 ns.
    A run may start with the clock high or low, never inside an edge."""
    t_edge = p["t_edge"]
    if t0 <= 20e-9:
        return f"vclk clk_src 0 pulse(0 {{vddd}} {20e-9 - t0:.6g} {{t_edge}} {{t_edge}} {{25n-t_edge}} 50n)"
    phase = (t0 - 20e-9) % 50e-9
    if t_edge < phase < 25e-9:
        return f"vclk clk_src 0 pulse({{vddd}} 0 {25e-9 - phase:.6g} {{t_edge}} {{t_edge}} {{25n-t_edge}} 50n)"
    if 25e-9 + t_edge < phase < 50e-9 - 1e-12:
        return f"vclk clk_src 0 pulse(0 {{vddd}} {next_edge(20e-9, 50e-9, t0):.6g} {{t_edge}} {{t_edge}} {{25n-t_edge}} 50n)"
    raise BenchError(f"a restart at {t0 * 1e9:.1f} ns falls inside an edge of the clock")


def source_lines(p, t0):
    """The clock, RST_N, INTEGRATE, the ADC's previous sample and the input current from t0 of the
    window on."""
    lines = [f"* written by scripts/channel_bench.py for a run that starts at {t0:.9g} s of the window",
             "* clock: rises at 20 ns and every 50 ns after, high for 25 ns",
             clock_line(p, t0),
             "* RST_N rises at 100 ns, INTEGRATE at 150 ns and falls at t_integrate_off; without pulses,",
             "* q_in at i_in from t_in, with 1 ns edges",
             f"* the ADC's previous sample steps from 0.9 V to 0.4 V at {PREVIOUS_STEP * 1e6:g} us"]
    lines += [f"{element} {pwl_from(corners, t0)}" for element, corners in pwl_sources(p).items()]
    if p["pulses"]:
        # Pulses of q_pulse every t_pulse, as particles leave them, stop after n_pulse: the
        # second train cancels the first.
        t_stop_train = p["t_in"] + p["n_pulse"] * p["t_pulse"]
        for start in (p["t_in"], t_stop_train):
            inside = (t0 - start) % p["t_pulse"]
            if t0 > start and inside < 1.4e-9:
                raise BenchError(f"a restart at {t0 * 1e9:.1f} ns falls inside an input pulse")
        lines += ["* q_pulse every t_pulse from t_in; the second train cancels the first after n_pulse",
                  f"iin in 0 pulse(0 {{q_pulse/1n}} {next_edge(p['t_in'], p['t_pulse'], t0):.6g} 0.2n 0.2n 0.8n {{t_pulse}})",
                  f"iin_stop in 0 pulse(0 {{-q_pulse/1n}} {next_edge(t_stop_train, p['t_pulse'], t0):.6g} 0.2n 0.2n 0.8n {{t_pulse}})"]
    return "\n".join(lines) + "\n"


# raw files and the state of a restart

def raw_variables(lines):
    """Points and (name, kind) variables of an ngspice raw file's header lines."""
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError("cannot read the raw file's header") from None
    variables = [line.split()[1:3] for line in lines[first:first + count]]
    if len(variables) != count or any(len(words) != 2 for words in variables):
        raise BenchError("the raw file's variable list does not match its count")
    return points, variables


def read_raw(path):
    """Names, kinds and columns of an ngspice binary raw file of a transient."""
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    points, variables = raw_variables(header)
    count = len(variables)
    if not any(line.startswith("Flags:") and "real" in line for line in header):
        raise BenchError(f"{path}: not a real-valued plot")
    values = array("d")
    values.frombytes(data[marker + len(b"Binary:\n"):marker + len(b"Binary:\n") + 8 * count * points])
    if len(values) != count * points or points < 2:
        raise BenchError(f"{path}: expected {points} points of {count} values")
    if sys.byteorder != "little":
        values.byteswap()
    columns = {node_name(name.lower()): values[index::count] for index, (name, _) in enumerate(variables)}
    kinds = {node_name(name.lower()): kind for name, kind in variables}
    if variables[0][0].lower() != "time":
        raise BenchError(f"{path}: the first variable is not time")
    return columns, kinds


def node_name(name):
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def state_lines(columns, kinds, index):
    """.ic lines that hold every node at its voltage of one point, except the free ones."""
    lines = []
    for node, kind in kinds.items():
        if kind != "voltage" or "#" in node or node in FREE_AT_RESTART:
            continue
        value = columns[node][index]
        if not math.isfinite(value):
            raise BenchError(f"node {node} is not finite at the restart")
        lines.append(f".ic v({node})={value:.9g}")
    if len(lines) < 100:
        raise BenchError(f"only {len(lines)} node voltages for a restart")
    return lines


def quiet_moment(columns, t0, t_stop, p, logic_high):
    """Latest nanosecond at least RESTART_BEFORE_STOP before t_stop, after t0, with no edge of the
    clock, of a source, or of a fold, hold or handshake signal within EDGE_MARGIN; the clock and
    fold may be high or low."""
    time = columns["time"]
    step = 1e-9
    margin = round(EDGE_MARGIN / step)
    corners = source_corners(p) + clock_edges(p, t0, t0 + time[-1])
    watched = [columns[name] for name in EDGE_NODES]
    mid = logic_high / 2
    for index in range(len(time) - 1, -1, -1):
        moment = t0 + time[index]
        if moment > t_stop - RESTART_BEFORE_STOP or moment > t0 + time[-1] - 5e-9:
            continue
        if moment <= t0 + 10e-9 or moment < 200e-9:
            return None
        if abs(time[index] - round(time[index] / step) * step) > 1e-13:
            continue
        if any(abs(moment - corner) < EDGE_MARGIN + p["t_edge"] for corner in corners):
            continue
        if p["pulses"] and any(moment > start and (moment - start) % p["t_pulse"] < 3e-9
                               for start in (p["t_in"], p["t_in"] + p["n_pulse"] * p["t_pulse"])):
            continue
        near = range(max(index - margin, 0), min(index + margin + 1, len(time)))
        if any((wave[k] > mid) != (wave[index] > mid) for wave in watched for k in near):
            continue
        return index
    return None


def clock_edges(p, t_from, t_to):
    """Start times of the bench clock's edges between two times of the window."""
    edges, first = [], 20e-9
    k = max(math.floor((t_from - first) / 25e-9) - 1, 0)
    while first + 25e-9 * k <= t_to + 25e-9:
        edges.append(first + 25e-9 * k)
        k += 1
    return edges


# measurement of the stitched waveforms

def crossing(time, values, level, rise):
    """Time of the rise-th upward crossing of level, linearly interpolated."""
    seen = 0
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k]:
            seen += 1
            if seen == rise:
                return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])
    raise BenchError(f"no rising crossing number {rise} of {level:.3f} V")


def value_at(time, values, moment):
    for k in range(1, len(time)):
        if time[k - 1] <= moment <= time[k]:
            share = (moment - time[k - 1]) / (time[k] - time[k - 1]) if time[k] > time[k - 1] else 0.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise BenchError(f"{moment * 1e6:.4f} us lies outside the run")


def measure(waves):
    """The channel's figures from its waveforms, as the measurements of the deck once read them."""
    time = waves["time"]
    high = max(waves["vddd_pin"])
    mid = high / 2
    found = {"logic_high": high}
    found["t_base"] = crossing(time, waves["xchan.hold"], mid, 1)
    found["t_end"] = crossing(time, waves["xchan.hold"], mid, 2)
    found["res_base"] = value_at(time, waves["res"], crossing(time, waves["sample_ack"], mid, 1))
    found["res_end"] = value_at(time, waves["res"], crossing(time, waves["sample_ack"], mid, 2))
    t_read = crossing(time, waves["data_valid"], mid, 1) + 20e-9
    for index in range(8):
        found[f"bit{index}"] = value_at(time, waves[f"c{index}"], t_read)
    found["bit_overflow"] = value_at(time, waves["overflow"], t_read)
    found["bit_overload"] = value_at(time, waves["overload"], t_read)
    inside = [v for moment, v in zip(time, waves["xchan.out"]) if found["t_base"] <= moment <= found["t_end"]]
    found["out_min"], found["out_max"] = min(inside), max(inside)
    return found


# long runs with restarts

def window_params(header, netlist, values=None):
    """Plain-number parameters of the long-run deck with its overrides."""
    files = {"SOURCES": "x", "STATE": "x", "RAW": "x", "SAVE": "x"}
    return deck_params(deck_text(ROOT / "benches/channel_run.sp", header, netlist, values, files))


def long_run(folder, name, header, netlist, values):
    """One long run from its nodesets to its end, taken up again from a quiet moment after each
    stop; returns the stitched waveforms, the cost, the restart times and the stop times.
    A run that stops where the one before it stopped is run again from the same state with half
    the maximum step until 200 ns past that stop."""
    values = dict(values)
    restart_at = si_value(values.pop("restart_at")) if "restart_at" in values else None
    template = ROOT / "benches/channel_run.sp"
    params = window_params(header, netlist, values)
    t_full = params["t_stop"]
    until = restart_at + RESTART_BEFORE_STOP if restart_at is not None else t_full
    state, t0, fine = "nodesets.spice", 0.0, False
    pieces, restarts, stops = [], [], []
    cost = {"cpu_s": 0.0, "timepoints": 0.0, "iterations": 0.0}
    max_restarts = math.ceil(RESTARTS_PER_US * t_full * 1e6)
    for segment in range(max_restarts + 1):
        stem = f"channel_{name}" + (f"_r{segment}" if segment else "")
        run_values = dict(values, t0=f"{t0:.9g}", t_stop=f"{until:.9g}")
        if fine:
            run_values["t_max"] = f"{params['t_max'] / 2:.6g}"
        (folder / f"{stem}_sources.spice").write_text(source_lines(params, t0))
        text = deck_text(template, header, netlist, run_values,
                         {"SOURCES": f"{stem}_sources.spice", "STATE": state, "RAW": f"{stem}.raw",
                          "SAVE": "channel_save.spice"})
        process, deck = start(folder, stem, text)
        process.wait()
        log = deck.with_suffix(".log").read_text(errors="replace")
        for key, number in run_cost(log).items():
            cost[key] += number
        stopped = stop_time(log)
        errors = log_errors(log)
        if stopped is None and (process.returncode or errors or "channel_written = 1" not in log):
            raise BenchError(f"{deck.name} failed: {(errors or ['exit code ' + str(process.returncode)])[0]}")
        if stopped is not None and math.isnan(stopped):
            raise BenchError(f"{deck.stem} stopped without a time: {(errors or ['no message'])[0]}")
        columns, kinds = read_raw(folder / f"{stem}.raw")
        (folder / f"{stem}.raw").unlink()
        if stopped is None and until >= t_full:
            pieces.append((t0, {key: columns[key] for key in ("time", *MEASURED)}))
            print(f"channel: {stem} ran to its end", flush=True)
            return pieces, cost, restarts, stops
        if stopped is not None:
            t_limit = t0 + stopped
            print(f"channel: {stem} stopped at {t_limit * 1e6:.4f} us ('timestep too small')", flush=True)
            again = bool(stops) and abs(t_limit - stops[-1]) < 5e-9
            stops.append(t_limit)
            if again and fine:
                raise BenchError(f"{deck.stem} stopped at {t_limit * 1e6:.4f} us again with half the maximum step")
            if again:
                fine, until = True, min(t_limit + 200e-9, t_full)
                restarts.append(t0)
                print(f"channel: {name} runs from {t0 * 1e6:.4f} us again with half the maximum step", flush=True)
                continue
        else:
            t_limit = until
        index = quiet_moment(columns, t0, t_limit, params, max(columns["vddd_pin"]))
        if index is None:
            raise BenchError(f"{deck.stem} ended at {t_limit * 1e6:.4f} us with no quiet moment to restart from")
        moment = t0 + columns["time"][index]
        restarts.append(moment)
        pieces.append((t0, {key: columns[key][:index] for key in ("time", *MEASURED)}))
        ic = folder / f"channel_{name}_state{segment + 1}.spice"
        ic.write_text(f"* written by scripts/channel_bench.py: every node at {moment:.9g} s of the window, "
                      f"except {' and '.join(FREE_AT_RESTART)}\n" + "\n".join(state_lines(columns, kinds, index)) + "\n")
        print(f"channel: {name} restarts from {moment * 1e6:.4f} us", flush=True)
        state, t0, fine, until = ic.name, moment, False, t_full
    raise BenchError(f"channel_{name} stopped {len(stops)} times, more than {max_restarts} restarts")


def fold_timing(waves, values):
    """Ends of the window's folds, and the delay from a charge pulse to its fold's end that puts a
    deck's fold at the same phase: the window's VRC crossing to fold end, plus PULSE_TO_CROSSING."""
    time, mid = waves["time"], values["logic_high"] / 2
    fold, out = waves["xchan.fold"], waves["xchan.out"]
    ends = [time[k] for k in range(1, len(time)) if fold[k - 1] > mid >= fold[k]
            and values["t_base"] < time[k] < values["t_end"]]
    crossings = [time[k] for k in range(1, len(time)) if out[k - 1] < 0.675 <= out[k]]
    delays = []
    for end in ends:
        before = [moment for moment in crossings if end - 45e-9 < moment < end]
        if before:
            delays.append(end - before[-1])
    if not delays:
        raise BenchError("no fold of the window follows a VRC crossing")
    return ends, sum(delays) / len(delays) + PULSE_TO_CROSSING


def stitched(pieces):
    """One set of waveforms in the window's time from the pieces of a run."""
    waves = {}
    for t0, columns in pieces:
        for key, column in columns.items():
            shifted = [t0 + moment for moment in column] if key == "time" else list(column)
            waves.setdefault(key, []).extend(shifted)
    return waves


def write_nodesets(folder, header, netlist):
    """Operating-point guesses from a short run of the same corner."""
    params = window_params(header, netlist)
    (folder / "channel_start_sources.spice").write_text(source_lines(params, 0.0))
    text = finish(*start(folder, "channel_start", deck_text(ROOT / "benches/channel_start.sp", header, netlist, None,
                                                            {"SOURCES": "channel_start_sources.spice"})))
    read_values(text, ["channel_start_done"])
    written = subprocess.run([sys.executable, str(ROOT / "scripts/nodesets.py"), "channel_state.raw", "nodesets.spice"],
                             cwd=folder, capture_output=True, text=True)
    print(written.stdout.strip(), written.stderr.strip(), flush=True)
    if written.returncode:
        raise BenchError("no nodesets from the short run")
    nodes = saved_nodes((folder / "channel_state.raw").read_text(errors="replace"))
    (folder / "channel_save.spice").write_text(
        "* written by scripts/channel_bench.py: every circuit node of the short run\n"
        + "\n".join(f".save v({node})" for node in nodes) + "\n")
    (folder / "channel_state.raw").unlink()


def saved_nodes(text):
    """Circuit nodes of an ngspice ASCII raw file: voltages, without the devices' inner nodes."""
    _, variables = raw_variables(text.splitlines())
    nodes = [node_name(name.lower()) for name, kind in variables if kind == "voltage" and "#" not in name]
    if len(nodes) < 100:
        raise BenchError(f"the short run's raw file names only {len(nodes)} nodes")
    return nodes


def run_channel(args):
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    began = time.time()

    # One ngspice at a time: signoff gives this command one of the machine's cores.
    write_nodesets(folder, header, netlist)

    # spare core and residue path, before the long runs
    spare = finish(*start(folder, "spare_packet", deck_text(ROOT / "benches/packet.sp", header, netlist)))
    spare = read_values(spare, ["cf_eff_ff", "qpkt_fc", "ratio_v"])
    curve_log = finish(*start(folder, "spare_residue", deck_text(ROOT / "benches/residue_curve.sp", header, netlist)))
    read_values(curve_log, ["residue_curve_done"])
    curve = read_curve(folder / "residue_curve.txt")
    cf_eff, qpkt = spare["cf_eff_ff"] * 1e-15, spare["qpkt_fc"] * 1e-15
    print(f"cf_eff_ff = {spare['cf_eff_ff']:.4f}")
    print(f"qpkt_fc = {spare['qpkt_fc']:.4f}")

    results, failures = {}, []
    for name, params in CASES[args.case].items():
        try:
            pieces, cost, restarts, stops = long_run(folder, name, header, netlist, params)
        except BenchError as error:
            failures.append(f"{name}: {error}")
            print(f"channel: {name}: {error}", flush=True)
            continue
        print(f"{name}_cpu_s = {cost['cpu_s']:.1f}")
        print(f"{name}_timepoints = {cost['timepoints']:.0f}")
        print(f"{name}_iterations = {cost['iterations']:.0f}")
        print(f"{name}_restarts = {len(restarts)}")
        print(f"channel: {name} stops (us): {', '.join(f'{stop:.4f}' for stop in [s * 1e6 for s in stops]) or 'none'};"
              f" restarts from (us): {', '.join(f'{moment:.4f}' for moment in [m * 1e6 for m in restarts]) or 'none'}")
        try:
            waves = stitched(pieces)
            values = measure(waves)
            if args.case in COUPLING_CASES:
                values["fold_ends"], values["fold_delay"] = fold_timing(waves, values)
            values["count"] = decode_count([values[f"bit{index}"] for index in range(8)], values["bit_overflow"],
                                           values["logic_high"])
        except BenchError as error:
            failures.append(f"{name}: {error}")
            print(f"channel: {name}: {error}", flush=True)
            continue
        results[name] = values

        # A residue beyond the measured curve still leaves the count and the flags to report.
        try:
            for edge in ("base", "end"):
                values[f"v_{edge}"] = invert_curve(curve, values[f"res_{edge}"])
        except BenchError as error:
            failures.append(f"{name}: {error}")
            print(f"channel: {name}: {error}, so the charge is not reconstructed", flush=True)
            continue
        values["q_rec"] = reconstruct(values["count"], qpkt, cf_eff, values["v_base"], values["v_end"])

    for name, values in results.items():
        window = values["t_end"] - values["t_base"]
        q_true = injected_charge(args.case, values["t_end"]) + 1e-9 * window
        if name == "package":
            prefix = "" if args.case == "window" else f"{args.case}_"
        else:
            prefix = f"{name}_"
        print(f"{prefix}count = {values['count']}")
        if "v_base" in values:
            ideal = ideal_count(q_true, qpkt, cf_eff, 0.675, values["v_base"])
            print(f"{prefix}ideal_count = {ideal}")
            print(f"{prefix}count_error = {abs(values['count'] - ideal)}")
        print(f"{prefix}overload = {int(values['bit_overload'] > values['logic_high'] / 2)}")
        print(f"{prefix}out_min_v = {values['out_min']:.4f}")
        print(f"{prefix}out_max_v = {values['out_max']:.4f}")
        print(f"{prefix}overflow = {int(values['bit_overflow'] > values['logic_high'] / 2)}")
        print(f"{prefix}res_base_v = {values['res_base']:.6f}")
        print(f"{prefix}res_end_v = {values['res_end']:.6f}")
        if "q_rec" not in values:
            continue
        print(f"{prefix}v_base = {values['v_base']:.6f}")
        print(f"{prefix}v_end = {values['v_end']:.6f}")
        print(f"{prefix}q_true_fc = {q_true * 1e15:.4f}")
        print(f"{prefix}q_rec_fc = {values['q_rec'] * 1e15:.4f}")
        print(f"{prefix}recon_error_pct = {abs(values['q_rec'] - q_true) / q_true * 100:.5f}")
        print(f"{prefix}recon_error_signed_pct = {(values['q_rec'] - q_true) / q_true * 100:.5f}")
    if all("q_rec" in results.get(name, {}) for name in ("clean", "clean_restarted")):
        print(f"restart_shift_fc = {abs(results['clean']['q_rec'] - results['clean_restarted']['q_rec']) * 1e15:.5f}")

    # Run the coupling deck after the long run, at the phases of its folds, and sum its events
    # over the long run's window.
    if args.case in COUPLING_CASES:
        import coupling
        try:
            if "package" not in results:
                raise BenchError("the long run gave no window to sum the events over")
            window = results["package"]
            periods = round((window["t_end"] - window["t_base"]) / CLOCK_PERIOD)
            phases = coupling.fold_phases(window["fold_ends"])
            print(f"channel: coupling deck at fold phases (ns) {', '.join(f'{p * 1e9:.2f}' for p in phases)}, "
                  f"{window['fold_delay'] * 1e9:.2f} ns from pulse to fold end", flush=True)
            parts, cost = coupling.coupling_parts(folder / "coupling", header, netlist, cf_eff, qpkt, phases,
                                                  window["fold_delay"])
            coupling.print_parts(parts, cost, window["count"], periods)
        except BenchError as error:
            failures.append(f"coupling: {error}")
            print(f"channel: coupling: {error}", flush=True)
    print(f"channel_wall_s = {time.time() - began:.1f}")
    if failures:
        raise BenchError("; ".join(failures))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--case", choices=sorted(CASES), default="window")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        print("channel: needs --header, --netlist and --dir (or the SIGNOFF_ variables)", file=sys.stderr)
        return 2
    try:
        run_channel(args)
    except (BenchError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
