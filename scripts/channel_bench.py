#!/usr/bin/env python3
"""Whole-channel bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time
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

def deck_text(template, header, netlist, overrides=None):
    text = Path(template).read_text()
    text = text.replace("$HEADER", str(header)).replace("$NETLIST", str(netlist))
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


def finish(process, deck):
    """Log of a finished run; a run that stopped raises BenchError with its stop time."""
    process.wait()
    text = deck.with_suffix(".log").read_text(errors="replace")
    stopped = stop_time(text)
    if stopped is not None:
        raise BenchError(f"{deck.stem} stopped at {stopped * 1e6:.4f} us ('timestep too small')")
    errors = [line.strip() for line in text.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal)\b|Unable to open", line)]
    if process.returncode or errors:
        raise BenchError(f"{deck.name} failed: {(errors or ['exit code ' + str(process.returncode)])[0]}")
    print(f"channel: {deck.stem} done", flush=True)
    return text


# long runs of each case: name, parameter overrides
CASES = {
    "window": {"package": {"package": 1}, "clean": {"package": 0}},
    "flowing": {"package": {"package": 1, "t_stop": "6.9u", "q_in": "4p"}},
    "current": {"package": {"package": 1, "i_in": "0.55u"}},
    "pulses": {"package": {"package": 1, "pulses": 1, "n_pulse": 67, "q_pulse": "15f"}},
    "floor": {"clean": {"package": 0}, "clean_half_step": {"package": 0, "t_max": "0.1n"}},
}


def injected_charge(case, t_end):
    """Charge that the input source delivers before the end capture."""
    if case == "flowing":
        return 0.5e-6 * (t_end - 1.6e-6 - 0.5e-9)
    if case == "pulses":
        values = CASES["pulses"]["package"]
        return values["n_pulse"] * float(values["q_pulse"].rstrip("f")) * 1e-15
    return 2e-12


def write_nodesets(folder, header, netlist):
    """Operating-point guesses from a short run of the same corner."""
    text = finish(*start(folder, "channel_start", deck_text(ROOT / "benches/channel_start.sp", header, netlist)))
    read_values(text, ["channel_start_done"])
    written = subprocess.run([sys.executable, str(ROOT / "scripts/nodesets.py"), "channel_state.raw", "nodesets.spice"],
                             cwd=folder, capture_output=True, text=True)
    print(written.stdout.strip(), written.stderr.strip(), flush=True)
    if written.returncode:
        raise BenchError("no nodesets from the short run")
    (folder / "channel_state.raw").unlink()


def run_channel(args):
    folder = Path(args.dir)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = Path(args.header).resolve(), Path(args.netlist).resolve()
    began = time.time()

    write_nodesets(folder, header, netlist)
    long_runs = {name: start(folder, f"channel_{name}", deck_text(ROOT / "benches/channel_run.sp", header, netlist, values))
                 for name, values in CASES[args.case].items()}

    # spare core and residue path, meanwhile
    spare = finish(*start(folder, "spare_packet", deck_text(ROOT / "benches/packet.sp", header, netlist)))
    spare = read_values(spare, ["cf_eff_ff", "qpkt_fc", "ratio_v"])
    curve_log = finish(*start(folder, "spare_residue", deck_text(ROOT / "benches/residue_curve.sp", header, netlist)))
    read_values(curve_log, ["residue_curve_done"])
    curve = read_curve(folder / "residue_curve.txt")
    cf_eff, qpkt = spare["cf_eff_ff"] * 1e-15, spare["qpkt_fc"] * 1e-15
    print(f"cf_eff_ff = {spare['cf_eff_ff']:.4f}")
    print(f"qpkt_fc = {spare['qpkt_fc']:.4f}")

    names = ["t_base", "t_end", "res_base", "res_end", "channel_done", "logic_high", "bit_overflow", "bit_overload",
             "out_min", "out_max", *[f"bit{index}" for index in range(8)]]
    results, failures = {}, []
    for name, (process, deck) in long_runs.items():
        try:
            text = finish(process, deck)
        except BenchError as error:
            text = deck.with_suffix(".log").read_text(errors="replace")
            failures.append(str(error))
            print(f"channel: {error}", flush=True)
        cost = run_cost(text)
        print(f"{name}_cpu_s = {cost['cpu_s']:.1f}")
        print(f"{name}_timepoints = {cost['timepoints']:.0f}")
        print(f"{name}_iterations = {cost['iterations']:.0f}")
        if failures and failures[-1].startswith(deck.stem):
            continue
        values = read_values(text, names)
        values["count"] = decode_count([values[f"bit{index}"] for index in range(8)], values["bit_overflow"], values["logic_high"])
        values["v_base"] = invert_curve(curve, values["res_base"])
        values["v_end"] = invert_curve(curve, values["res_end"])
        values["q_rec"] = reconstruct(values["count"], qpkt, cf_eff, values["v_base"], values["v_end"])
        results[name] = values

    for name, values in results.items():
        window = values["t_end"] - values["t_base"]
        q_true = injected_charge(args.case, values["t_end"]) + 1e-9 * window
        ideal = ideal_count(q_true, qpkt, cf_eff, 0.675, values["v_base"])
        prefix = "" if name == "package" and args.case == "window" else f"{name}_"
        if args.case == "flowing":
            prefix = "flowing_"
        print(f"{prefix}count = {values['count']}")
        print(f"{prefix}ideal_count = {ideal}")
        print(f"{prefix}count_error = {abs(values['count'] - ideal)}")
        print(f"{prefix}overload = {int(values['bit_overload'] > values['logic_high'] / 2)}")
        print(f"{prefix}out_min_v = {values['out_min']:.4f}")
        print(f"{prefix}out_max_v = {values['out_max']:.4f}")
        print(f"{prefix}v_base = {values['v_base']:.6f}")
        print(f"{prefix}v_end = {values['v_end']:.6f}")
        print(f"{prefix}q_true_fc = {q_true * 1e15:.4f}")
        print(f"{prefix}q_rec_fc = {values['q_rec'] * 1e15:.4f}")
        print(f"{prefix}recon_error_pct = {abs(values['q_rec'] - q_true) / q_true * 100:.5f}")
        print(f"{prefix}recon_error_signed_pct = {(values['q_rec'] - q_true) / q_true * 100:.5f}")
    if "package" in results and "clean" in results:
        print(f"coupling_fc = {abs(results['package']['q_rec'] - results['clean']['q_rec']) * 1e15:.5f}")
    if "clean" in results and "clean_half_step" in results:
        print(f"floor_fc = {abs(results['clean']['q_rec'] - results['clean_half_step']['q_rec']) * 1e15:.5f}")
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
