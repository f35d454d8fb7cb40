"""Envelope model against the transistors at one corner, and the model's Q and Rm grid."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import MeasureError, Parser, loop, modelfit, run, wave

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
SOURCE = ROOT / "model" / "crovane.va"

RANGES = ((0, "150", 0.150), (1, "500", 0.500))
LEVELS = (0.88, 0.97, 1.06, 1.15)
PLATEAU_ENDS = (30e-6, 55e-6, 80e-6, 105e-6)
FEEDTHROUGH_VCTRL = 1.15
Q_LOOP = 200
Q_PULL = 2000
START_AMPLITUDE = 2e-3
ENVELOPE_TIME_CONSTANTS = 40
BAND = 0.10
SETTLED_PCT = 1.0

GRID_Q = (200, 500, 2000, 5000, 20000)
GRID_RM = (15e3, 30e3, 40e3, 60e3, 90e3, 120e3)

FAILED = re.compile(r"(?im)^\s*error\b|Timestep too small|simulation\(s\) aborted|Transient op started")


class Bench:
    """Run folders and ngspice runs under one signoff run's folder."""

    def __init__(self, folder, header=None, netlist=None):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist

    def deck(self, name, source, params=None, includes=(), body=None):
        """A run folder with the deck: its title, the header and netlist, our includes and .params."""
        text = body if body is not None else Path(source).read_text()
        title, rest = text.split("\n", 1)
        lines = [title]
        for include in ([self.header, self.netlist] if self.header else []) + list(includes):
            lines.append(f'.include "{include}"')
        if params:
            lines.append(".param " + " ".join(f"{key}={value:.8g}" for key, value in params.items()))
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + rest)
        return deck

    def run(self, *decks):
        """ngspice on each deck in its own folder, one at a time, failing on any error in a log."""
        # One ngspice a worker: signoff already runs as many benches as there are cores.
        for deck in decks:
            job = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            (deck.parent / "ngspice.log").write_text(job.stdout)
            if job.returncode or FAILED.search(job.stdout):
                raise MeasureError(f"ngspice failed, see {deck.parent / 'ngspice.log'}")
        return [(deck.parent / "ngspice.log").read_text() for deck in decks]


# Block runs and fits

def loop_blocks(bench):
    """Loop-gain fit from the AC run: transimpedance, driver, series load, C0 residual and VCTRL's load."""
    deck = bench.deck("ac", BENCHES / "model_ac.sp")
    bench.run(deck)
    vctrl, total, driver, frequency = modelfit.read_oscillator(sorted(deck.parent.glob("model_osc_*.dat")))
    _, columns = modelfit.read_loop(deck.parent / f"model_ft_{round(FEEDTHROUGH_VCTRL * 1000)}.dat")

    # The series load and the feedthrough each need the other, so the split runs twice
    params = {"yft_re": 0.0, "yft_im": 0.0, "rload": 0.0, "rout": 0.0}
    for _ in range(2):
        load = modelfit.series_load(total, frequency, feedthrough=complex(params["yft_re"], params["yft_im"]),
                                    rin=max(params["rload"] - params["rout"], 0.0))
        z, params = modelfit.split_feedthrough(vctrl, total[:, 1], driver, columns["tosc"][1], columns["ad"][1],
                                               FEEDTHROUGH_VCTRL, load, frequency=frequency[1])
    fitted, error = modelfit.fit_transimpedance(vctrl, z)
    params.update(fitted)
    loads = modelfit.vctrl_capacitance(sorted(deck.parent.glob("model_ctl_*.dat")))
    return params, {"vctrl": vctrl, "loads": loads, "loop_fit_err_pct": 100 * error}


def detector_blocks(bench, params, vbal):
    """Stepped-tone runs on both ranges: HOLD - REPL and the drive gain against the amplitude."""
    gain = abs(modelfit.loop_gain(params, vbal, modelfit.RM_BENCH))
    decks = []
    for value, label, setpoint in RANGES:
        levels = {f"a{n + 1}": setpoint * level / gain for n, level in enumerate(LEVELS)}
        decks.append(bench.deck(f"drive{label}", BENCHES / "model_drive.sp", {"range": value, "vbal": vbal, **levels}))
    bench.run(*decks)

    results = {}
    for deck, (_, label, setpoint) in zip(decks, RANGES):
        t, columns = wave.read_real(deck.parent / "drive.dat", ["v(drive)", "v(tone)", "v(hold)", "v(repl)"])
        rows = modelfit.plateaus(t, columns, PLATEAU_ENDS)
        fit, error = modelfit.fit_detector([row["amplitude"] for row in rows], [row["hold_repl"] for row in rows],
                                           setpoint)
        repl = wave.mean_between(t, columns["v(repl)"], PLATEAU_ENDS[-1] - 5 / modelfit.FS, PLATEAU_ENDS[-1])
        results[label] = {"rows": rows, "fit": fit, "error": error, "repl": repl, "rest": columns["v(drive)"][0]}
    return results, gain


def integrator_blocks(bench, vin, vbal):
    deck = bench.deck("integrator", BENCHES / "model_integrator.sp", {"vin": vin, "vbal": vbal})
    log = bench.run(deck)[0]
    return modelfit.fit_integrator(modelfit.integrator_ranges(log), vbal)


def fit_all(bench):
    """Every model parameter from the block runs, and the figures of the fits."""
    params, loop_figures = loop_blocks(bench)
    span = (loop_figures["vctrl"][0], loop_figures["vctrl"][-1])

    # small-signal balance first, before the large-signal terms are known
    params.update({"comp": 0.0, "comp_span": 1.0, "amax": math.inf})
    vbal = modelfit.balance(params, modelfit.RM_BENCH, span)

    detector, small_gain = detector_blocks(bench, params, vbal)
    amplitudes, ratios = [], []
    for label, result in detector.items():
        for key, value in result["fit"].items():
            params[f"det_{key}_{label}"] = value
        amplitudes += [row["amplitude"] for row in result["rows"]]
        ratios += [row["amplitude"] / row["tone"] / small_gain for row in result["rows"]]
    params["amax"] = float(np.mean([result["rest"] for result in detector.values()]))
    params["comp_span"] = max(amplitudes)
    ratios = np.array(ratios) / modelfit.clipping(params, amplitudes)
    ratio, params["comp"] = modelfit.fit_compression(amplitudes, ratios)

    repl = np.mean([result["repl"] for result in detector.values()])
    integrator = integrator_blocks(bench, repl, vbal)
    params.update(integrator)

    volts, loads = loop_figures["loads"]
    params["cvctrl"] = float(np.interp(vbal, volts, loads))
    figures = {
        "loop_fit_err_pct": loop_figures["loop_fit_err_pct"],
        "detector_fit_err_mv": 1e3 * max(result["error"] for result in detector.values()),
        "detector_drift_mv": 1e3 * max(abs(row["drift"]) for result in detector.values() for row in result["rows"]),
        "drive_gain_ratio": ratio,
        "ugf_khz": params["gm_150"] / (2 * math.pi * params["cint"]) / 1e3,
    }
    return params, figures


# Compiled model

def compile_model(folder):
    Path(folder).mkdir(parents=True, exist_ok=True)
    target = (Path(folder) / "crovane.osdi").resolve()
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    if done.returncode or not target.exists():
        raise MeasureError(f"openvaf failed on {SOURCE}:\n{done.stdout}{done.stderr}")
    return target


MODEL_KEYS = ("rppd", "ktri", "vedge", "vsmooth", "ceff", "phi0", "ad0", "rload", "yft_re", "yft_im", "comp",
              "comp_span", "amax",
              "gm_150", "gm_500", "vos_150", "vos_500", "itail", "cint", "rz", "cvctrl",
              "vhigh", "zhigh", "ilimit", "vlow", "vslope") + tuple(
    f"det_{key}_{label}" for label in ("150", "500") for key in ("zero", "slope", "curv", "low", "high"))


def model_line(name, params, q, rm, value):
    missing = [key for key in MODEL_KEYS if key not in params]
    if missing:
        raise MeasureError(f"the model has no value for {', '.join(missing)}")
    values = " ".join(f"{key}={params[key]:.10g}" for key in MODEL_KEYS)
    return f".model {name} crovane_envelope q={q:.8g} rm={rm:.8g} fs={modelfit.FS:.8g} range={value}\n+ {values}"


def run_envelope(bench, osdi, params, cases, stop, name="envelope"):
    """The compiled model from power-up (VCTRL at its clamp, Cint at its limit), one instance a case."""
    lines = ["* Crovane envelope model runs"]
    saves = []
    for number, (q, rm, value) in enumerate(cases):
        lines.append(model_line(f"env{number}", params, q, rm, value))
        lines.append(f"n{number} amp{number} vctrl{number} z{number} pull{number} env{number}")
        lines.append(f".ic v(amp{number})={START_AMPLITUDE} v(vctrl{number})={params['vhigh']:.8g} "
                     f"v(z{number})={params['zhigh']:.8g}")
        saves += [f"v(amp{number})", f"v(vctrl{number})", f"v(z{number})", f"v(pull{number})"]
    lines += [".control", f"pre_osdi {osdi}", "set num_threads=1", f"tran {stop / 4000:.6g} {stop:.6g} uic",
              "set wr_singlescale", "set wr_vecnames", f"wrdata envelope.dat {' '.join(saves)}", ".endc", ".end"]
    deck = Bench(bench.folder).deck(name, None, body="\n".join(lines) + "\n")
    bench.run(deck)
    t, columns = wave.read_real(deck.parent / "envelope.dat", saves)
    return t, [{key: columns[f"v({key}{number})"] for key in ("amp", "vctrl", "z", "pull")}
               for number in range(len(cases))]


def envelope_stop(q, fs=modelfit.FS):
    return max(2e-3, ENVELOPE_TIME_CONSTANTS * 2 * q / (2 * math.pi * fs))


def settled_model(bench, osdi, params, q, rm=modelfit.RM_BENCH):
    """Settled amplitude, VCTRL, Cint state and pull of the model on both ranges."""
    t, runs = run_envelope(bench, osdi, params, [(q, rm, value) for value, _, _ in RANGES], envelope_stop(q),
                           name=f"envelope_q{q}")
    settled = {}
    for (_, label, _), trace in zip(RANGES, runs):
        try:
            settled[label] = {key: modelfit.settled_value(t, trace[key]) for key in ("amp", "vctrl", "z")}
        except MeasureError as error:
            raise MeasureError(f"the model at Q {q}, {label} mV range: {error}") from None
        settled[label]["pull"] = trace["pull"][-1]
    return settled


# Transistor loop

def transistor_loops(bench, settled):
    decks = []
    for value, label, _ in RANGES:
        state = settled[label]
        decks.append(bench.deck(f"loop{label}", BENCHES / "model_loop.sp",
                                {"range": value, "kick": Q_LOOP * state["amp"], "vbal": state["vctrl"],
                                 "zbal": state["z"]},
                                includes=[ROOT / "cells" / "crovane.spice", BENCHES / "resonator.spice"]))
    ring = bench.deck("ring", BENCHES / "model_ring.sp", includes=[BENCHES / "resonator.spice"])
    bench.run(*decks, ring)

    t, columns = wave.read_real(ring.parent / "ring.dat", ["v(xres.m1)"])
    late = t > 20e-6
    crossings = wave.rising_crossings(t[late], columns["v(xres.m1)"][late])
    if len(crossings) < 20:
        raise MeasureError(f"the bench resonator rang for {len(crossings)} cycles, at least 20 are needed")
    ring_hz = (len(crossings) - 1) / (crossings[-1] - crossings[0])

    results = {}
    for deck, (_, label, _) in zip(decks, RANGES):
        results[label] = measure_loop(deck.parent / "loop.dat", ring_hz)
        if abs(results[label]["drift_pct"]) > SETTLED_PCT:
            raise MeasureError(f"the transistor loop on the {label} mV range moved by "
                               f"{results[label]['drift_pct']:.3g}% over its last {loop.LAST_CYCLES} cycles, "
                               f"so it has not settled")
    return results


def measure_loop(path, ring_hz, fs=modelfit.FS):
    """Settled DRIVE fundamental, its change against the cycles before, VCTRL and the pull against the ring."""
    t, columns = wave.read_real(path, ["v(drive)", "v(xdut.vctrl)"])
    drive = columns["v(drive)"]
    edges = loop.find_cycles(t, drive, fs)
    if len(edges) < 2 * loop.LAST_CYCLES + 1:
        raise MeasureError(f"{path}: {len(edges) - 1} cycles, at least {2 * loop.LAST_CYCLES} needed")
    last = loop.last_cycles(t, drive, edges, orders=1)[1]
    before = loop.last_cycles(t, drive, edges[:-loop.LAST_CYCLES], orders=1)[1]
    start, stop = edges[-loop.LAST_CYCLES - 1], edges[-1]
    frequency = loop.LAST_CYCLES / (stop - start)
    return {"amp": last, "drift_pct": 100 * (last - before) / last,
            "vctrl": wave.mean_between(t, columns["v(xdut.vctrl)"], start, stop),
            "pull_ppm": 1e6 * (frequency - ring_hz) / ring_hz}


# Grid

def grid(bench, osdi, params):
    """Settling, amplitude and pull of the model over Q and Rm, both ranges; rows of the table."""
    rows = []
    for q in GRID_Q:
        cases = [(q, rm, value) for rm in GRID_RM for value, _, _ in RANGES]
        t, runs = run_envelope(bench, osdi, params, cases, envelope_stop(q), name=f"grid_q{q}")
        for (_, rm, value), trace in zip(cases, runs):
            label, setpoint = RANGES[value][1], RANGES[value][2]
            row = {"q": q, "rm": rm, "range": label, "start_gain": modelfit.loop_gain(params, params["vhigh"], rm).real}
            rows.append(row)
            if row["start_gain"] < 1:
                row["note"] = "does not start, loop gain below 1 with the triode off"
                continue
            try:
                row["amp"] = modelfit.settled_value(t, trace["amp"])
                row["pull"] = trace["pull"][-1]
            except MeasureError:
                row["note"] = f"still moving at the end of the run, {1e3 * t[-1]:.3g} ms"
                if trace["amp"].max() < (1 - BAND) * setpoint:
                    row["note"] = "the envelope never reaches the setpoint"
                continue
            settle = modelfit.settle_time(t, trace["amp"], setpoint, BAND)
            if settle is not None:
                row["settle"] = settle
                continue
            error = 100 * (row["amp"] - setpoint) / setpoint
            row["note"] = f"the envelope settles {abs(error):.3g}% {'below' if error < 0 else 'above'} the setpoint"
            # Rz carries current only while Cint's limit holds it
            if (trace["vctrl"][-1] - trace["z"][-1]) / params["rz"] > 1e-9:
                row["note"] += ", with Cint held by its limit"
    return rows


def grid_table(rows, params, figures, corner, source):
    lines = [
        f"Generated by make model-grid (python3 -m meas.model --grid) from {source}; do not edit.",
        "",
        "# Envelope model over Q and Rm",
        "",
        f"The compiled model (model/crovane.va) runs with the parameters fitted from the block runs at the "
        f"{corner} corner, with fs held at {modelfit.FS / 1e6:.5f} MHz and Lm = Q Rm / w0. Every run starts "
        f"from power-up, with {1e3 * START_AMPLITUDE:g} mV of drive, VCTRL at its clamp and Cint at its limit. "
        "The start gain is the in-phase loop gain with VCTRL at the clamp, where the triode is off. Settling "
        "is the time to come within 10% of the setpoint and stay there, and the pull is taken at the "
        "settled VCTRL.",
        "",
        "| Q | Rm (kOhm) | Range (mV) | Start gain | Settling (us) | Amplitude (mV) | Pull (ppm) | Note |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        settle = f"{1e6 * row['settle']:,.0f}" if "settle" in row else ""
        amp = f"{1e3 * row['amp']:.4g}" if "amp" in row else ""
        pull = f"{row['pull']:.4g}" if "pull" in row else ""
        lines.append(f"| {row['q']:,} | {row['rm'] / 1e3:g} | {row['range']} | {row['start_gain']:.3g} | "
                     f"{settle} | {amp} | {pull} | {row.get('note', '')} |")
    if figures:
        lines += ["", f"The same bench run printed these figures, from the model and from the transistor loops.",
                  "", "| Figure | Value |", "|---|---|"]
        lines += [f"| {name} | {value:.6g} |" for name, value in figures]
    lines += ["", "The fitted parameters:", "", "| Parameter | Value |", "|---|---|"]
    lines += [f"| {name} | {params[name]:.6g} |" for name in sorted(params)]
    return "\n".join(lines) + "\n"


# Bench

def amplitude_match(model, transistors):
    """Signed model error against the transistors in % a range, and the largest magnitude."""
    if set(model) != set(transistors) or not model:
        raise MeasureError(f"ranges {sorted(model)} of the model against {sorted(transistors)} of the transistors")
    matches = {}
    for label in model:
        if transistors[label] <= 0:
            raise MeasureError(f"the transistor amplitude on the {label} mV range is {transistors[label]:.4g} V")
        matches[label] = 100 * (model[label] - transistors[label]) / transistors[label]
    return max(abs(value) for value in matches.values()), matches


def bench_figures(bench):
    params, fit_figures = fit_all(bench)
    osdi = compile_model(bench.folder)
    model = settled_model(bench, osdi, params, Q_LOOP)
    pulled = settled_model(bench, osdi, params, Q_PULL)
    loops = transistor_loops(bench, model)

    worst, matches = amplitude_match({label: model[label]["amp"] for label in model},
                                     {label: loops[label]["amp"] for label in loops})
    figures = [("amp_match_pct", worst),
               ("pull_q2000_ppm", max(abs(pulled[label]["pull"]) for label in pulled))]
    for _, label, _ in RANGES:
        figures += [(f"model_{label}_mv", 1e3 * model[label]["amp"]),
                    (f"loop_{label}_mv", 1e3 * loops[label]["amp"]),
                    (f"match_{label}_pct", matches[label])]
    gain = modelfit.loop_gain(params, model["150"]["vctrl"], modelfit.RM_BENCH)
    figures += [
        ("vbal_150_v", model["150"]["vctrl"]),
        ("vbal_500_v", model["500"]["vctrl"]),
        ("loop_vctrl_150_v", loops["150"]["vctrl"]),
        ("phase_fs_deg", math.degrees(math.atan2(gain.imag, gain.real))),
        ("pull_q200_ppm", model["150"]["pull"]),
        ("loop_pull_q200_ppm", loops["150"]["pull_ppm"]),
        ("loop_drift_pct", max(abs(loops[label]["drift_pct"]) for label in loops)),
    ]
    figures += list(fit_figures.items())
    (bench.folder / "model_params.json").write_text(json.dumps(params, indent=1, sort_keys=True) + "\n")
    return figures


def measure(argv):
    parser = Parser(prog="meas.model", description="Envelope model against the transistors, or the model grid.")
    parser.add_argument("--grid", nargs=2, metavar=("PARAMS", "OUT"),
                        help="sweep the model fitted in a bench run (its model_params.json) and write OUT")
    parser.add_argument("--figures", help="the bench run's printed figures, for the grid's table")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--source", default="a model bench run", help="the run that fitted the parameters, in words")
    args = parser.parse_args(argv)

    if args.grid:
        params_path, out = (Path(path) for path in args.grid)
        try:
            params = json.loads(params_path.read_text())
        except (OSError, ValueError) as error:
            raise MeasureError(f"{params_path}: {error}") from None
        printed = []
        if args.figures:
            try:
                text = Path(args.figures).read_text()
            except OSError as error:
                raise MeasureError(f"{args.figures}: {error}") from None
            printed = [(name, float(value)) for name, value in re.findall(r"(\w+)=(-?[\d.]+(?:e[-+]?\d+)?)", text)]
            if not any(name == "amp_match_pct" for name, _ in printed):
                raise MeasureError(f"{args.figures}: no amp_match_pct, so not the model bench's output")
        folder = params_path.parent / "grid"
        folder.mkdir(parents=True, exist_ok=True)
        bench = Bench(folder)
        rows = grid(bench, compile_model(folder), params)
        out.write_text(grid_table(rows, params, printed, args.corner, args.source))
        return [("grid_rows", len(rows)), ("grid_started", sum("settle" in row for row in rows))]

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set; run this through signoff")
    bench = Bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    return bench_figures(bench)


def main(argv=None):
    return run("meas.model", measure, argv)


if __name__ == "__main__":
    sys.exit(main())
