#!/usr/bin/env python3
"""Counter coupling on one time grid"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from channel_bench import BenchError, deck_params, deck_text, log_errors, read_raw, run_cost, stop_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches/coupling.sp"
CHANNEL = ROOT / "spice/channel.spice"
LOGIC = ROOT / "build/logic/fold_logic.spice"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
STDCELL_SPICE = PDK / "spice/sg13g2_stdcell.spice"
LIBERTY = PDK / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"

CLOCK_PERIOD = 50e-9
# The window's clock rises at 20 ns and every period after, so a fold's phase is its falling edge's
# time after the latest rising edge.
WINDOW_CLOCK = 20e-9
# The difference is read this long before each 20 MHz rising edge, after the falling edge's
# kick has settled and before the rising edge.
SAMPLE_LEAD = 3e-9
# An event's first sample lies at least this long before its first edge (a fold's first edge is
# its charge pulse), its last sample at least GUARD after its last edge.
GUARD = 20e-9
PULSE_GUARD = 2e-9
# The deck's fold ends are predicted from the window's delay to within this much
DELAY_MARGIN = 8e-9
MIN_FOLDS = 4
QUIET_PERIODS = 4
FOLDS = 12
T_PULSE = 2e-9
# From INTEGRATE falling to the end hold edge: two periods of the synchroniser, the ungated
# clock's request and phase_gen's arbitration; the run stops this long after INTEGRATE falls.
END_REQUEST_SPAN = 300e-9

# numerical variants of the floor: parameter overrides
VARIANTS = {
    "as_is": {},
    "half_step": {"t_max": "0.1n"},
    "tight_reltol": {"reltol": "1e-6"},
    "swapped": {"active": "2"},
}

# Nodes driven by an ideal source get no nodeset
SOURCE_NODES = {"0", "vdda", "vddd_pin", "clk_src", "clk_mid", "clk_ref_src", "rst_src", "int_src", "int_ref_src",
                "vref_src", "vrc_src", "vpre_src", "ack_rc1", "ack_rc2", "ack_src1", "ack_src2", "previous_sample"}
COPY_VECTORS = ("out", "hold", "capture", "fold", "xlogic.gclk")
TOP_VECTORS = ("clk_src", "vddd_pin", "res1", "res2", "sample_ack1", "sample_ack2", "vss1", "vss2")


# arithmetic

def toggles(fold):
    """Counter bits that fold number fold (the first after the base capture is 1) toggles."""
    if not isinstance(fold, int) or fold < 1:
        raise BenchError(f"fold number {fold!r} is not a positive integer")
    return bin((fold - 1) ^ fold).count("1")


def fit_folds(bits, charges):
    """Least-squares fit of each fold's charge as a fixed part plus a part per toggled bit."""
    if len(bits) != len(charges):
        raise BenchError("the folds' toggle counts and charges differ in number")
    if len(bits) < MIN_FOLDS:
        raise BenchError(f"{len(bits)} folds are too few for the fit (at least {MIN_FOLDS})")
    if len(set(bits)) < 2:
        raise BenchError("every fold toggles the same number of bits, so the fit has no slope")
    if not all(math.isfinite(value) for value in (*bits, *charges)):
        raise BenchError("a fold's toggle count or charge is not a number")
    count = len(bits)
    mean_bits = sum(bits) / count
    mean_charge = sum(charges) / count
    spread = sum((b - mean_bits) ** 2 for b in bits)
    per_bit = sum((b - mean_bits) * (q - mean_charge) for b, q in zip(bits, charges)) / spread
    fixed = mean_charge - per_bit * mean_bits
    residual = math.sqrt(sum((q - fixed - per_bit * b) ** 2 for b, q in zip(bits, charges)) / count)
    return fixed, per_bit, residual


def window_sum(parts, folds, periods):
    """Coupling of a window by superposition: the base readout once, each of its folds with the
    bits it toggles, its clock periods and the end request once; returns the sum and its
    uncertainty."""
    for name in ("base", "fold_fixed", "fold_per_bit", "fold_residual", "fold_count", "period", "period_error",
                 "end_request"):
        if name not in parts or not math.isfinite(parts[name]):
            raise BenchError(f"no value for the {name} part")
    if not isinstance(folds, int) or folds < 0 or not isinstance(periods, int) or periods < 0:
        raise BenchError("the window's folds and clock periods must be counts")
    fold_total = sum(parts["fold_fixed"] + parts["fold_per_bit"] * toggles(k) for k in range(1, folds + 1))
    total = parts["base"] + fold_total + periods * parts["period"] + parts["end_request"]
    fold_error = folds * parts["fold_residual"] / math.sqrt(parts["fold_count"])
    return total, math.hypot(fold_error, periods * parts["period_error"])


def upper_estimate(total, uncertainty):
    """The row's figure: the magnitude of the sum plus twice its uncertainty."""
    if not (math.isfinite(total) and math.isfinite(uncertainty) and uncertainty >= 0):
        raise BenchError("the sum or its uncertainty is not a number")
    return abs(total) + 2 * uncertainty


def fold_phases(fold_ends, count=FOLDS, period=CLOCK_PERIOD, first_edge=WINDOW_CLOCK):
    """count phases that stand for the window's folds: each fold's end after the latest rising
    clock edge, taken at evenly spaced quantiles, in rising order."""
    if len(fold_ends) < count:
        raise BenchError(f"the window has {len(fold_ends)} folds, fewer than the {count} phases asked for")
    if not all(math.isfinite(t) and t > first_edge for t in fold_ends):
        raise BenchError("a fold time of the window is not a number or lies before the clock")
    phases = sorted((t - first_edge) % period for t in fold_ends)
    return [phases[min(int((k + 0.5) * len(phases) / count), len(phases) - 1)] for k in range(count)]


def pulse_times(phases, fold_delay, t_slow, earliest):
    """Start of each fold's charge pulse, so that the fold ends at its phase after a rising edge of
    the deck's 20 MHz clock (which rises at t_slow), the first pulse no earlier than earliest and
    each fold's measurement span clear of the one before it."""
    if len(phases) < MIN_FOLDS or any(not 0 <= p < CLOCK_PERIOD for p in phases):
        raise BenchError("the phases must be at least four values within one clock period")
    if list(phases) != sorted(phases):
        raise BenchError("the phases must come in rising order")
    if not 5e-9 < fold_delay < 45e-9:
        raise BenchError(f"a pulse-to-fold delay of {fold_delay * 1e9:.1f} ns is out of range")
    def sample_index(moment, later):
        index = (moment - t_slow + SAMPLE_LEAD) / CLOCK_PERIOD
        return math.ceil(index - 1e-9) if later else math.floor(index + 1e-9)

    times, edge, previous_after = [], math.ceil((earliest + fold_delay - phases[0] - t_slow) / CLOCK_PERIOD - 1e-9), None
    for phase in phases:
        while True:
            start = t_slow + CLOCK_PERIOD * edge + phase - fold_delay
            before = sample_index(start - PULSE_GUARD - DELAY_MARGIN, later=False)
            if start >= earliest and (previous_after is None or before >= previous_after):
                break
            edge += 1
        times.append(start)
        previous_after = sample_index(start + fold_delay + GUARD + DELAY_MARGIN, later=True)
        edge += 1
    return times


# reading the events

def rising(time, values, level):
    """Times of every upward crossing of level, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k]:
            found.append(time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1]))
    return found


def falling(time, values, level):
    return rising(time, [-v for v in values], -level)


def sample(time, values, moment):
    """Value at moment by linear interpolation; time must rise."""
    low, high = 0, len(time) - 1
    if not time[low] <= moment <= time[high]:
        raise BenchError(f"{moment * 1e9:.1f} ns lies outside the run")
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[low]
    return values[low] + (moment - time[low]) * (values[high] - values[low]) / (time[high] - time[low])


def last_before(moments, limit):
    """Index of the latest moment at or before limit."""
    index = max((k for k, moment in enumerate(moments) if moment <= limit), default=None)
    if index is None:
        raise BenchError(f"no sample before {limit * 1e9:.1f} ns")
    return index


def first_after(moments, limit):
    index = min((k for k, moment in enumerate(moments) if moment >= limit), default=None)
    if index is None:
        raise BenchError(f"no sample after {limit * 1e9:.1f} ns")
    return index


def slope(values):
    """Least-squares slope of evenly spaced values and its standard error."""
    count = len(values)
    if count < 3:
        raise BenchError(f"{count} quiet samples are too few for the period part")
    mean_index = (count - 1) / 2
    mean_value = sum(values) / count
    spread = sum((k - mean_index) ** 2 for k in range(count))
    rate = sum((k - mean_index) * (v - mean_value) for k, v in enumerate(values)) / spread
    scatter = sum((v - mean_value - rate * (k - mean_index)) ** 2 for k, v in enumerate(values)) / (count - 2)
    return rate, math.sqrt(scatter / spread)


def read_events(waves, active, reference, cf_eff, t_reference_stop, t_integrate_off, pulses):
    """Charge difference (active copy minus reference copy, referred through cf_eff) of each event
    kind, from the waveforms of one run."""
    for name in ("time", "clk_src", "vddd_pin", *[f"{copy}.{vector}" for copy in (active, reference)
                                                  for vector in COPY_VECTORS]):
        if name not in waves:
            raise BenchError(f"the run has no vector {name}")
    if not cf_eff > 0:
        raise BenchError("the charge gain must be positive")
    time = waves["time"]
    high = max(waves["vddd_pin"])
    if not 0.5 < high < 2.0:
        raise BenchError(f"logic supply of {high:.3f} V")
    mid = high / 2
    difference = [a - b for a, b in zip(waves[f"{active}.out"], waves[f"{reference}.out"])]
    if len(difference) != len(time) or not all(math.isfinite(value) for value in difference):
        raise BenchError("the integrator outputs are garbled or not finite")

    # sample before each 20 MHz rising edge
    edges = rising(time, waves["clk_src"], mid)
    slow = [edge for previous, edge in zip(edges, edges[1:]) if edge - previous > 40e-9]
    moments = [edge - SAMPLE_LEAD for edge in slow]
    if len(moments) < 10:
        raise BenchError(f"only {len(moments)} periods of the 20 MHz clock")
    values = [sample(time, difference, moment) for moment in moments]

    # edges of the active copy, checked against the reference up to the end request
    found = {}
    for copy in (active, reference):
        found[copy] = {"hold": rising(time, waves[f"{copy}.hold"], mid),
                       "hold_end": falling(time, waves[f"{copy}.hold"], mid),
                       "capture": rising(time, waves[f"{copy}.capture"], mid),
                       "fold": rising(time, waves[f"{copy}.fold"], mid),
                       "fold_end": falling(time, waves[f"{copy}.fold"], mid)}
    for kind in found[active]:
        ours = [t for t in found[active][kind] if t < t_integrate_off]
        theirs = [t for t in found[reference][kind] if t < t_integrate_off]
        if len(ours) != len(theirs) or any(abs(a - b) > 2e-9 for a, b in zip(ours, theirs)):
            raise BenchError(f"the two copies' {kind} edges differ ({len(ours)} against {len(theirs)})")
    edge = found[active]
    if len(edge["hold"]) != 2 or len(edge["capture"]) < 2:
        raise BenchError(f"the active copy has {len(edge['hold'])} hold edges, not a base and an end capture")
    t_hold, t_hold_release, t_end_hold = edge["hold"][0], edge["hold_end"][0], edge["hold"][1]
    if not t_hold < edge["capture"][0] < t_hold + 30e-9:
        raise BenchError("the capture edge does not follow the base hold edge")
    if t_hold_release > t_reference_stop - GUARD:
        raise BenchError("the base readout has not ended when the reference copy's clock stops")
    if not t_integrate_off < t_end_hold:
        raise BenchError("the end hold edge comes before INTEGRATE falls")
    if not edge["fold"]:
        raise BenchError("no fold")
    folds = list(zip(edge["fold"], [end for end in edge["fold_end"] if end > edge["fold"][0]]))
    if len(folds) != len(edge["fold"]) or any(end <= start for start, end in folds):
        raise BenchError("a fold has no end")
    if any(start < t_hold_release for start, _ in folds):
        raise BenchError("a fold comes before the base readout has ended")
    if len(pulses) != len(folds) or any(not pulse < start < pulse + 15e-9 for pulse, (start, _) in zip(pulses, folds)):
        raise BenchError(f"{len(folds)} folds do not follow the {len(pulses)} charge pulses one to one")
    if folds[-1][1] + GUARD > t_integrate_off:
        raise BenchError("a fold comes after INTEGRATE falls")
    gclk = rising(time, waves[f"{active}.xlogic.gclk"], mid)
    readout = [t for t in gclk if t_hold < t < folds[0][0]]
    if not readout:
        raise BenchError("no readout handshake after the base capture")

    # sample indices of each event
    end_base = first_after(moments, max(readout[-1], t_reference_stop) + GUARD)
    spans = [(last_before(moments, pulse - PULSE_GUARD), first_after(moments, end + GUARD))
             for pulse, (_, end) in zip(pulses, folds)]
    start_end = last_before(moments, t_integrate_off - GUARD)
    if spans[0][0] - end_base < QUIET_PERIODS:
        raise BenchError(f"only {spans[0][0] - end_base} quiet clock periods between the readout and the first fold")
    for (_, after), (before, _) in zip(spans, spans[1:]):
        if before < after:
            raise BenchError("two folds lie within one measurement span")
    if start_end < spans[-1][1]:
        raise BenchError("INTEGRATE falls inside the last fold's span")

    # charge of each part, less the active copy's own clock periods that it spans
    period, period_error = slope(values[end_base:spans[0][0] + 1])
    end_sample = t_end_hold - SAMPLE_LEAD
    end_periods = sum(1 for moment in moments if moments[start_end] < moment + SAMPLE_LEAD <= end_sample)

    def excess(first, last):
        return cf_eff * (values[last] - values[first] - (last - first) * period)

    parts = {"period": cf_eff * period,
             "period_error": cf_eff * period_error,
             "quiet_periods": spans[0][0] - end_base,
             "base": cf_eff * (values[end_base] - sample(time, difference, t_hold - SAMPLE_LEAD) - end_base * period),
             "end_request": cf_eff * (sample(time, difference, end_sample) - values[start_end] - end_periods * period),
             "fold_charges": [excess(before, after) for before, after in spans],
             "fold_ends": [end for _, end in folds],
             "fold_phases": [(end - slow[0]) % CLOCK_PERIOD for _, end in folds]}
    parts["fold_bits"] = [toggles(k) for k in range(1, len(folds) + 1)]
    parts["fold_count"] = len(folds)
    parts["fold_fixed"], parts["fold_per_bit"], parts["fold_residual"] = fit_folds(parts["fold_bits"],
                                                                                   parts["fold_charges"])
    return parts


# the reference copy

def pin_loads(net, logic=LOGIC, cells=STDCELL_SPICE, liberty=LIBERTY):
    """Sum of the Liberty input capacitances of the logic's cell pins on net, in farads."""
    order = {}
    for line in Path(cells).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            order[words[1]] = words[2:]
    caps = {}
    text = Path(liberty).read_text()
    for match in re.finditer(r'cell \("?(\w+)"?\)', text):
        caps.setdefault(match.group(1), (match.end(), None))
    total, found = 0.0, 0
    for line in Path(logic).read_text().splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or net not in words[1:-1]:
            continue
        cell = words[-1]
        if cell not in order or cell not in caps or len(order[cell]) != len(words) - 2:
            raise BenchError(f"cannot match the pins of {words[0]} ({cell})")
        for pin, node in zip(order[cell], words[1:-1]):
            if node != net:
                continue
            begin = caps[cell][0]
            block = re.search(rf'pin \("?{pin}"?\)\s*\{{(.*?)\n\s*\}}', text[begin:begin + 200000], re.S)
            value = re.search(r"\bcapacitance : ([0-9.eE+-]+)", block.group(1)) if block else None
            if not value or re.search(r"direction : output", block.group(1)):
                raise BenchError(f"no input capacitance for pin {pin} of {cell}")
            total += float(value.group(1)) * 1e-12
            found += 1
    if found == 0:
        raise BenchError(f"no logic cell takes the net {net}")
    return total, found


def reference_netlist(channel=CHANNEL):
    """The channel with its counter's fold pin tied to VSS and the fold net loaded as the logic's
    pins load it.
    Its capture pin stays connected: once the reference's clock stops after the base readout, its
    readout never requests another capture, so that pin stays idle too."""
    text = Path(channel).read_text()
    load, pins = pin_loads("fold")
    header = re.search(r"(?m)^\.subckt channel\b", text)
    logic = re.search(r"(?m)^xlogic CLK RST_N INTEGRATE SAMPLE_ACK fold capture cmp ", text)
    if not header or not logic or text.count(".ends channel") != 1:
        raise BenchError(f"{channel} does not have the expected channel and logic lines")
    text = text.replace(".subckt channel ", ".subckt channel_reference ", 1)
    text = text.replace(logic.group(0), "xlogic CLK RST_N INTEGRATE SAMPLE_ACK VSS capture cmp ", 1)
    load_line = (f"* {pins} logic pins on fold, from their Liberty capacitance\n"
                 f"xfold_load fold VSS cparasitic C={load * 1e15:.3f}f\n")
    text = text.replace(".ends channel", load_line + ".ends channel_reference", 1)
    return "* written by scripts/coupling.py from spice/channel.spice\n" + text


def pulse_lines(times, q_first, q_fold):
    lines = ["* written by scripts/coupling.py: one charge pulse a fold into each copy"]
    for fold, start in enumerate(times, start=1):
        charge = q_first if fold == 1 else q_fold
        for copy in (1, 2):
            lines.append(f"ifold{fold}_{copy} in{copy} 0 pulse(0 {charge / T_PULSE:.6g} {start:.9g} 0.2n 0.2n "
                         f"{T_PULSE - 0.2e-9:.6g} 1)")
    return "\n".join(lines) + "\n"


# runs

def save_lines():
    names = [f"xchan{copy}.{vector}" for copy in (1, 2) for vector in COPY_VECTORS] + list(TOP_VECTORS)
    return "* written by scripts/coupling.py\n" + "\n".join(f".save v({name})" for name in names) + "\n"


def run_deck(folder, stem, header, netlist, overrides, files):
    """One run of the deck; a stop or an error raises BenchError."""
    text = deck_text(TEMPLATE, header, netlist, overrides, {**files, "RAW": f"{stem}.raw"})
    deck = folder / f"{stem}.sp"
    deck.write_text(text)
    print(f"coupling: starting {stem}", flush=True)
    with open(folder / f"{stem}.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = deck.with_suffix(".log").read_text(errors="replace")
    stopped = stop_time(log)
    if stopped is not None:
        raise BenchError(f"{stem} stopped at {stopped * 1e6:.4f} us ('timestep too small')")
    errors = log_errors(log)
    if process.returncode or errors or "coupling_written = 1" not in log:
        raise BenchError(f"{stem} failed: {(errors or ['exit code ' + str(process.returncode)])[0]}")
    columns, _ = read_raw(folder / f"{stem}.raw")
    print(f"coupling: {stem} done", flush=True)
    return columns, run_cost(log), deck_params(text)


def prepare(folder, header, netlist, cf_eff, q_packet, phases, fold_delay):
    """Reference netlist, pulses, save list and nodesets in the run folder; returns the deck's
    parameter overrides and files."""
    folder.mkdir(parents=True, exist_ok=True)
    if not (10e-15 < cf_eff < 1e-12 and 2e-15 < q_packet < 100e-15):
        raise BenchError(f"Cf of {cf_eff * 1e15:.3g} fF or packet of {q_packet * 1e15:.3g} fC is out of range")
    (folder / "coupling_reference.spice").write_text(reference_netlist())
    (folder / "coupling_save.spice").write_text(save_lines())
    (folder / "coupling_empty.spice").write_text("* nothing\n")
    base = {"REFERENCE": "coupling_reference.spice", "SAVE": "coupling_save.spice"}
    params = deck_params(deck_text(TEMPLATE, header, netlist, None, {**base, "PULSES": "x", "STATE": "x", "RAW": "x"}))
    t_slow = params["t_clock"] + (params["n_fast"] - 1) * params["t_fast"] + 50e-9
    t_reference_stop = params["t_clock"] + params["n_fast"] * params["t_fast"]
    earliest = t_slow - SAMPLE_LEAD + QUIET_PERIODS * CLOCK_PERIOD + GUARD + 5e-9
    times = pulse_times(phases, fold_delay, t_slow, earliest)
    # The first pulse lifts the output 0.15 V from its reset level, about where the window folds,
    # and every later one is a packet of the corner, so that each fold fires from the same level.
    (folder / "coupling_pulses.spice").write_text(pulse_lines(times, 0.15 * cf_eff, q_packet))
    t_off = t_slow + CLOCK_PERIOD * math.ceil((times[-1] + fold_delay + 2 * GUARD - t_slow) / CLOCK_PERIOD) + 35e-9
    overrides = {"t_integrate_off": f"{t_off:.9g}", "t_stop": f"{t_off + END_REQUEST_SPAN:.9g}"}
    if not (folder / "coupling_nodesets.spice").exists():
        columns, _, _ = run_deck(folder, "coupling_start", header, netlist, {"t_stop": "15n", "reltol": "1e-3"},
                                 {**base, "PULSES": "coupling_pulses.spice", "STATE": "coupling_empty.spice",
                                  "SAVE": "coupling_empty.spice"})
        nodes = [name for name in columns if name != "time" and "#" not in name and name not in SOURCE_NODES
                 and not name.startswith("i(") and not name.endswith("#branch")]
        if len(nodes) < 200:
            raise BenchError(f"the short run names only {len(nodes)} nodes")
        if not all(math.isfinite(columns[name][-1]) for name in nodes):
            raise BenchError("a node of the short run is not finite")
        (folder / "coupling_nodesets.spice").write_text(
            "* written by scripts/coupling.py from a 15 ns run\n"
            + "\n".join(f".nodeset v({name})={columns[name][-1]:.6g}" for name in nodes) + "\n")
        (folder / "coupling_start.raw").unlink()
        print(f"coupling: wrote {len(nodes)} nodesets", flush=True)
    files = {**base, "PULSES": "coupling_pulses.spice", "STATE": "coupling_nodesets.spice"}
    return overrides, files, {"t_reference_stop": t_reference_stop, "t_integrate_off": t_off, "pulses": times}


def coupling_parts(folder, header, netlist, cf_eff, q_packet, phases, fold_delay, variant="as_is", reltol=None):
    """Each event kind's charge difference from one run of the deck, and the run's cost."""
    folder = Path(folder)
    overrides, files, timing = prepare(folder, header, netlist, cf_eff, q_packet, phases, fold_delay)
    overrides.update(VARIANTS[variant])
    if reltol:
        overrides["reltol"] = reltol
    active = f"xchan{overrides.get('active', '1')}"
    reference = "xchan2" if active == "xchan1" else "xchan1"
    columns, cost, _ = run_deck(folder, f"coupling_{variant}", header, netlist, overrides, files)
    parts = read_events(columns, active, reference, cf_eff, timing["t_reference_stop"], timing["t_integrate_off"],
                        timing["pulses"])
    parts["target_phases"] = list(phases)
    (folder / f"coupling_{variant}.raw").unlink()
    return parts, cost


def print_parts(parts, cost, folds, periods, prefix=""):
    """The figure and its parts as 'name = value' lines; returns coupling_fc."""
    total, uncertainty = window_sum(parts, folds, periods)
    figure = upper_estimate(total, uncertainty)
    fc = 1e15
    print(f"coupling: an estimate by superposition of one run's events over a window of {folds} folds and "
          f"{periods} clock periods, as the magnitude of the sum plus twice its uncertainty")
    targets = parts.get("target_phases", [math.nan] * len(parts["fold_charges"]))
    for fold, (bits, charge) in enumerate(zip(parts["fold_bits"], parts["fold_charges"]), start=1):
        print(f"coupling: fold {fold} ends at {parts['fold_ends'][fold - 1] * 1e9:.1f} ns, phase "
              f"{parts['fold_phases'][fold - 1] * 1e9:.2f} ns (window {targets[fold - 1] * 1e9:.2f} ns), "
              f"{bits} bits, {charge * fc:+.6f} fC")
    shifts = [(got - want + CLOCK_PERIOD / 2) % CLOCK_PERIOD - CLOCK_PERIOD / 2
              for got, want in zip(parts["fold_phases"], targets)]
    print(f"coupling: the period part comes from {parts['quiet_periods']} quiet periods")
    print(f"{prefix}coupling_phase_offset_ns = {sum(shifts) / len(shifts) * 1e9:.3f}")
    print(f"{prefix}coupling_base_fc = {parts['base'] * fc:.6f}")
    print(f"{prefix}coupling_fold_fixed_fc = {parts['fold_fixed'] * fc:.6f}")
    print(f"{prefix}coupling_fold_per_bit_fc = {parts['fold_per_bit'] * fc:.6f}")
    print(f"{prefix}coupling_fold_residual_fc = {parts['fold_residual'] * fc:.6f}")
    print(f"{prefix}coupling_period_fc = {parts['period'] * fc:.7f}")
    print(f"{prefix}coupling_end_request_fc = {parts['end_request'] * fc:.6f}")
    print(f"{prefix}coupling_sum_fc = {total * fc:.5f}")
    print(f"{prefix}coupling_uncertainty_fc = {uncertainty * fc:.5f}")
    print(f"{prefix}coupling_cpu_s = {cost['cpu_s']:.1f}")
    print(f"{prefix}coupling_timepoints = {cost['timepoints']:.0f}")
    print(f"{prefix}coupling_fc = {figure * fc:.5f}")
    return figure * fc


def run_floor(folder, header, netlist, cf_eff, q_packet, phases, fold_delay, folds, periods):
    """coupling_fc of every numerical variant, side by side, and their spread."""
    folder = Path(folder)
    prepare(folder, header, netlist, cf_eff, q_packet, phases, fold_delay)
    with ThreadPoolExecutor(max_workers=len(VARIANTS)) as pool:
        futures = {name: pool.submit(coupling_parts, folder, header, netlist, cf_eff, q_packet, phases, fold_delay,
                                     name) for name in VARIANTS}
        results = {name: future.result() for name, future in futures.items()}
    figures = {name: print_parts(parts, cost, folds, periods, prefix=f"{name}_")
               for name, (parts, cost) in results.items()}
    print(f"coupling_floor_fc = {max(figures.values()) - min(figures.values()):.5f}")
    return figures


def read_phases(word):
    """Phases in ns, separated by commas."""
    try:
        phases = sorted(float(value) * 1e-9 for value in word.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"cannot read phases from '{word}'") from None
    return phases


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cf-eff-ff", type=float, default=100.0, help="charge gain of the integrator")
    parser.add_argument("--qpkt-fc", type=float, default=25.0, help="fold packet of the corner")
    parser.add_argument("--folds", type=int, default=80, help="folds of the window")
    parser.add_argument("--periods", type=int, default=99, help="clock periods of the window")
    parser.add_argument("--phases-ns", type=read_phases, required=True,
                        help="the window's fold phases after a rising clock edge, in ns, separated by commas")
    parser.add_argument("--fold-delay-ns", type=float, required=True,
                        help="delay from the start of a charge pulse to the end of its fold")
    parser.add_argument("--floor", action="store_true", help="spread over the numerical variants")
    parser.add_argument("--reltol", help="the deck's reltol in place of its own, for a cheaper look")
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        print("coupling: needs --header, --netlist and --dir (or the SIGNOFF_ variables)", file=sys.stderr)
        return 2
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    cf_eff, q_packet, delay = args.cf_eff_ff * 1e-15, args.qpkt_fc * 1e-15, args.fold_delay_ns * 1e-9
    began = time.time()
    try:
        if args.floor:
            run_floor(args.dir, header, netlist, cf_eff, q_packet, args.phases_ns, delay, args.folds, args.periods)
        else:
            parts, cost = coupling_parts(args.dir, header, netlist, cf_eff, q_packet, args.phases_ns, delay,
                                         reltol=args.reltol)
            print_parts(parts, cost, args.folds, args.periods)
    except (BenchError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"coupling_wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
