#!/usr/bin/env python3
"""Counter coupling on one time grid"""

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from channel_bench import BenchError, deck_params, deck_text, log_errors, read_raw, run_cost, stop_time  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
TEMPLATE = ROOT / "benches/coupling.sp"

# The difference is read this long before each 20 MHz rising edge, after the falling edge's
# kick has settled and before the rising edge.
SAMPLE_LEAD = 3e-9
# An event's first sample lies at least this long before its first edge, its last sample at
# least this long after its last edge.
GUARD = 20e-9
MIN_FOLDS = 4
MIN_QUIET_PERIODS = 2

# numerical variants of the floor: parameter overrides
VARIANTS = {
    "as_is": {},
    "half_step": {"t_max": "0.1n"},
    "tight_reltol": {"reltol": "1e-5"},
    "swapped": {"package_copy": "2"},
}

# Nodes driven by an ideal source get no nodeset
SOURCE_NODES = {"0", "vdda", "vddd_pin", "clk_src", "clk_mid", "rst_src", "int_src", "vref_src", "vrc_src",
                "vpre_src", "ack_rc1", "ack_rc2", "ack_src1", "ack_src2", "previous_sample"}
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
    bits it toggles, its clock periods and the capture copy once."""
    for name in ("base", "fold_fixed", "fold_per_bit", "period", "capture"):
        if name not in parts or not math.isfinite(parts[name]):
            raise BenchError(f"no value for the {name} part")
    if not isinstance(folds, int) or folds < 0 or not isinstance(periods, int) or periods < 0:
        raise BenchError("the window's folds and clock periods must be counts")
    fold_total = sum(parts["fold_fixed"] + parts["fold_per_bit"] * toggles(k) for k in range(1, folds + 1))
    return parts["base"] + fold_total + periods * parts["period"] + parts["capture"]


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


def read_events(waves, package, clean, cf_eff):
    """Charge difference (package copy minus clean copy, referred through cf_eff) of each event
    kind, from the waveforms of one run."""
    for name in ("time", "clk_src", "vddd_pin", *[f"{copy}.{vector}" for copy in (package, clean)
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
    difference = [a - b for a, b in zip(waves[f"{package}.out"], waves[f"{clean}.out"])]
    if len(difference) != len(time) or not all(math.isfinite(value) for value in difference):
        raise BenchError("the integrator outputs are garbled or not finite")

    # sample before each 20 MHz rising edge
    edges = rising(time, waves["clk_src"], mid)
    slow = [edge for previous, edge in zip(edges, edges[1:]) if edge - previous > 40e-9]
    moments = [edge - SAMPLE_LEAD for edge in slow]
    if len(moments) < 10:
        raise BenchError(f"only {len(moments)} periods of the 20 MHz clock")
    values = [sample(time, difference, moment) for moment in moments]

    # edges of the package copy, checked against the clean copy
    found = {}
    for copy in (package, clean):
        found[copy] = {"hold": rising(time, waves[f"{copy}.hold"], mid),
                       "capture": rising(time, waves[f"{copy}.capture"], mid),
                       "fold": rising(time, waves[f"{copy}.fold"], mid),
                       "fold_end": falling(time, waves[f"{copy}.fold"], mid),
                       "gclk": rising(time, waves[f"{copy}.xlogic.gclk"], mid)}
    for kind in found[package]:
        ours, theirs = found[package][kind], found[clean][kind]
        if len(ours) != len(theirs) or any(abs(a - b) > 2e-9 for a, b in zip(ours, theirs)):
            raise BenchError(f"the two copies' {kind} edges differ ({len(ours)} against {len(theirs)})")
    edge = found[package]
    if not edge["hold"] or not edge["capture"]:
        raise BenchError("no base capture")
    t_hold, t_capture = edge["hold"][0], edge["capture"][0]
    if not t_hold < t_capture < t_hold + 30e-9:
        raise BenchError("the capture edge does not follow the base hold edge")
    if not edge["fold"]:
        raise BenchError("no fold")
    folds = list(zip(edge["fold"], [end for end in edge["fold_end"] if end > edge["fold"][0]]))
    if len(folds) != len(edge["fold"]) or any(end <= start for start, end in folds):
        raise BenchError("a fold has no end")
    if any(start < t_hold for start, _ in folds):
        raise BenchError("a fold comes before the base capture")
    if len(edge["hold"]) > 1 and any(start > edge["hold"][1] for start, _ in folds):
        raise BenchError("a fold comes after a second capture")
    readout = [t for t in edge["gclk"] if t_hold < t < folds[0][0]]
    if not readout:
        raise BenchError("no readout handshake after the base capture")

    # sample indices of each event
    start_base = last_before(moments, t_hold - GUARD)
    end_capture = first_after(moments, t_capture + GUARD)
    end_base = first_after(moments, readout[-1] + GUARD)
    spans = []
    for start, end in folds:
        spans.append((last_before(moments, start - GUARD), first_after(moments, end + GUARD)))
    if spans[0][0] - end_base < MIN_QUIET_PERIODS:
        raise BenchError(f"only {spans[0][0] - end_base} quiet clock periods between the readout and the first fold")
    for (_, after), (before, _) in zip(spans, spans[1:]):
        if before < after:
            raise BenchError("two folds lie within one measurement span")
    if end_base > spans[0][0]:
        raise BenchError("the first fold comes inside the readout")

    # charge of each part, less the synchroniser's clock periods that it spans
    period = (values[spans[0][0]] - values[end_base]) / (spans[0][0] - end_base)

    def excess(first, last):
        return cf_eff * (values[last] - values[first] - (last - first) * period)

    parts = {"period": cf_eff * period,
             "quiet_periods": spans[0][0] - end_base,
             "base": excess(start_base, end_base),
             "base_periods": end_base - start_base,
             "capture": excess(start_base, end_capture),
             "fold_charges": [excess(before, after) for before, after in spans],
             "fold_times": [start for start, _ in folds]}
    parts["fold_bits"] = [toggles(k) for k in range(1, len(folds) + 1)]
    parts["fold_fixed"], parts["fold_per_bit"], parts["fold_residual"] = fit_folds(parts["fold_bits"],
                                                                                   parts["fold_charges"])
    return parts


# runs

def save_lines(package, clean):
    names = [f"{copy}.{vector}" for copy in (package, clean) for vector in COPY_VECTORS] + list(TOP_VECTORS)
    return "* written by scripts/coupling.py\n" + "\n".join(f".save v({name})" for name in names) + "\n"


def run_deck(folder, stem, header, netlist, overrides, state, save):
    """One run of the deck; a stop or an error raises BenchError."""
    text = deck_text(TEMPLATE, header, netlist, overrides, {"STATE": state, "SAVE": save, "RAW": f"{stem}.raw"})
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


def write_nodesets(folder, header, netlist):
    """Operating-point guesses for both copies from a 15 ns run, before the clock starts."""
    (folder / "coupling_empty.spice").write_text("* nothing\n")
    columns, _, _ = run_deck(folder, "coupling_start", header, netlist, {"t_stop": "15n"},
                             "coupling_empty.spice", "coupling_empty.spice")
    nodes = [name for name in columns if name != "time" and "#" not in name and name not in SOURCE_NODES
             and not name.startswith("i(") and not name.endswith("#branch")]
    if len(nodes) < 200:
        raise BenchError(f"the short run names only {len(nodes)} nodes")
    lines = [f".nodeset v({name})={columns[name][-1]:.6g}" for name in nodes]
    if not all(math.isfinite(columns[name][-1]) for name in nodes):
        raise BenchError("a node of the short run is not finite")
    (folder / "coupling_nodesets.spice").write_text("* written by scripts/coupling.py from a 15 ns run\n"
                                                    + "\n".join(lines) + "\n")
    (folder / "coupling_start.raw").unlink()
    print(f"coupling: wrote {len(lines)} nodesets", flush=True)


def pulse_overrides(cf_eff, q_packet):
    """Deck parameters that size the charge pulses for the corner's Cf and packet."""
    if not (10e-15 < cf_eff < 1e-12 and 2e-15 < q_packet < 100e-15):
        raise BenchError(f"Cf of {cf_eff * 1e15:.3g} fF or packet of {q_packet * 1e15:.3g} fC is out of range")
    return {"cf_eff": f"{cf_eff * 1e15:.4f}f", "q_packet": f"{q_packet * 1e15:.4f}f"}


def coupling_parts(folder, header, netlist, cf_eff, q_packet, variant="as_is"):
    """Each event kind's charge difference from one run of the deck, and the run's cost."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / "coupling_nodesets.spice").exists():
        write_nodesets(folder, header, netlist)
    overrides = {**pulse_overrides(cf_eff, q_packet), **VARIANTS[variant]}
    package = f"xchan{overrides.get('package_copy', '1')}"
    clean = "xchan2" if package == "xchan1" else "xchan1"
    save = f"coupling_save_{package}.spice"
    (folder / save).write_text(save_lines(package, clean))
    columns, cost, _ = run_deck(folder, f"coupling_{variant}", header, netlist, overrides,
                                "coupling_nodesets.spice", save)
    parts = read_events(columns, package, clean, cf_eff)
    (folder / f"coupling_{variant}.raw").unlink()
    return parts, cost


def print_parts(parts, cost, folds, periods, prefix=""):
    """The figure and its parts as 'name = value' lines; returns coupling_fc."""
    total = window_sum(parts, folds, periods)
    fc = 1e15
    print(f"coupling: the figure is an estimate by superposition of one run's events over a window of "
          f"{folds} folds and {periods} clock periods")
    for fold, (bits, charge) in enumerate(zip(parts["fold_bits"], parts["fold_charges"]), start=1):
        print(f"coupling: fold {fold} at {parts['fold_times'][fold - 1] * 1e9:.1f} ns, {bits} bits, "
              f"{charge * fc:+.5f} fC")
    print(f"coupling: base readout spans {parts['base_periods']} periods, the period part comes from "
          f"{parts['quiet_periods']} quiet periods, fit residual {parts['fold_residual'] * fc:.5f} fC")
    print(f"{prefix}coupling_base_fc = {parts['base'] * fc:.5f}")
    print(f"{prefix}coupling_fold_fixed_fc = {parts['fold_fixed'] * fc:.5f}")
    print(f"{prefix}coupling_fold_per_bit_fc = {parts['fold_per_bit'] * fc:.5f}")
    print(f"{prefix}coupling_period_fc = {parts['period'] * fc:.6f}")
    print(f"{prefix}coupling_capture_fc = {parts['capture'] * fc:.5f}")
    print(f"{prefix}coupling_cpu_s = {cost['cpu_s']:.1f}")
    print(f"{prefix}coupling_timepoints = {cost['timepoints']:.0f}")
    print(f"{prefix}coupling_fc = {abs(total) * fc:.5f}")
    return abs(total) * fc


def run_floor(folder, header, netlist, cf_eff, q_packet, folds, periods):
    """coupling_fc of every numerical variant, two runs at a time, and their spread."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / "coupling_nodesets.spice").exists():
        write_nodesets(folder, header, netlist)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(coupling_parts, folder, header, netlist, cf_eff, q_packet, name)
                   for name in VARIANTS}
        results = {name: future.result() for name, future in futures.items()}
    figures = {name: print_parts(parts, cost, folds, periods, prefix=f"{name}_")
               for name, (parts, cost) in results.items()}
    print(f"coupling_floor_fc = {max(figures.values()) - min(figures.values()):.5f}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cf-eff-ff", type=float, default=100.0, help="charge gain of the integrator")
    parser.add_argument("--qpkt-fc", type=float, default=25.0, help="fold packet of the corner")
    parser.add_argument("--folds", type=int, default=80, help="folds of the window")
    parser.add_argument("--periods", type=int, default=99, help="clock periods of the window")
    parser.add_argument("--floor", action="store_true", help="spread over the numerical variants")
    args = parser.parse_args(argv)
    if not (args.header and args.netlist and args.dir):
        print("coupling: needs --header, --netlist and --dir (or the SIGNOFF_ variables)", file=sys.stderr)
        return 2
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    began = time.time()
    try:
        if args.floor:
            run_floor(args.dir, header, netlist, args.cf_eff_ff * 1e-15, args.qpkt_fc * 1e-15, args.folds, args.periods)
        else:
            parts, cost = coupling_parts(args.dir, header, netlist, args.cf_eff_ff * 1e-15, args.qpkt_fc * 1e-15)
            print_parts(parts, cost, args.folds, args.periods)
    except (BenchError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    print(f"coupling_wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
