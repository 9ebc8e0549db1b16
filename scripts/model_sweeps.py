#!/usr/bin/env python3
import datetime
import json
import re
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import model_bench  # noqa: E402

OUT = ROOT / "build" / "model_sweeps"
DOC = ROOT / "doc" / "model_sweeps.rst"
NOMINAL = 1.2
WINDOW = 0.1  # largest VOUT distance from 1.2 V that counts as regulating

# RANGES
# name: (RANGE pin, lowest load, highest load, DC sweep step, AC loads, load of the rejection curve)
RANGES = {
    "high": (1.2, 0.1e-3, 20e-3, 50e-6,
             [0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3, 10e-3, 20e-3], 20e-3),
    "low": (0.0, 10e-6, 2e-3, 5e-6,
            [10e-6, 20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3], 1e-3),
}

# STEP TRAINS
# name: (RANGE pin, light load, heavy load)
TRAINS = {"high": (1.2, 2e-3, 20e-3), "low": (0.0, 0.2e-3, 2e-3)}
EDGE = 1e-6
HOLD = 9e-6
PERIOD = 2 * (EDGE + HOLD)
PERIODS = 500
DELAY = 20e-6
SETTLED = 10e-6  # pre-step VOUT this close to its value at the end of the train

# Gmin stepping may fail on the way to a good operating point, so only the last fall-back counts.
FAILURES = ("source stepping failed", "timestep too small", "simulation(s) aborted", "no such vector")


# CALIBRATED RUN

def calibration(run):
    """Board settings, model card and operating-point guess of the model bench's run."""
    run = Path(run).resolve()
    example = (run / "model" / "rejection.sp").read_text()
    settings = dict(re.findall(r"(\w+)=(\S+)", re.search(r"^\.param (.*)$", example, re.M).group(1)))
    settings["temp"] = re.search(r"^\.temp (\S+)$", example, re.M).group(1)
    card = (run / "bodvane_ldo.params").read_text().strip()
    values = dict(re.findall(r"^\+ (\w+)=(\S+)$", card, re.M))
    osdi = run / "model" / "bodvane_ldo.osdi"
    if not osdi.is_file():
        raise RuntimeError(f"{osdi}: no compiled model, run make model-params")
    return {"settings": settings, "card": card, "vin0": values["vin0"], "vout0": values["vout0"],
            "osdi": osdi, "run": run}


def header(model, title, range_level, load):
    settings = model["settings"]
    board = model_bench.model_board(model["card"], settings["vdd"], settings["vref"], settings["ibias"],
                                    settings["temp"], range_level, load, model["vin0"], model["vout0"])
    return f"{title}\n{board}"


def run_ngspice(model, name, deck):
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / ".spiceinit").write_text(f"osdi '{model['osdi']}'\n")
    (OUT / f"{name}.sp").write_text(deck)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=OUT, capture_output=True, text=True)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (OUT / f"{name}.log").write_text(log)
    return log, result.returncode, seconds


def sections(log):
    """Split a log at the POINT markers echoed by the decks."""
    parts = re.split(r"^POINT (\S+)$", log, flags=re.M)
    return {parts[i]: parts[i + 1] for i in range(1, len(parts), 2)}


def trouble(text):
    """First line of a log that reports a failed analysis, or None."""
    for line in text.splitlines():
        lowered = line.lower()
        if any(mark in lowered for mark in FAILURES):
            return line.strip()
    return None


def printed(text, name):
    found = re.search(rf"^{name} = (\S+)$", text, re.M)
    try:
        return float(found.group(1)) if found else None
    except ValueError:
        return None


def regulation_failure(vout):
    if vout is None:
        return "no operating point"
    if abs(vout - NOMINAL) > WINDOW:
        return f"VOUT {vout:.3f} V is outside regulation"
    return None


# LOAD SWEEPS

def sweep_deck(model, name):
    range_level, lowest, highest, step, loads, _ = RANGES[name]
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", ""]

    # The DC sweep starts at the heaviest load, nearest the calibration point.
    lines += ["echo POINT dc", f"dc iload {highest:g} {lowest:g} {-step:g}",
              f"wrdata dc_{name}.txt v(vout) v(vin)", "destroy all", ""]

    # Vectors are destroyed after every load, so a failed analysis leaves none behind for the next.
    for index, load in enumerate(loads):
        lines += [f"echo POINT {index}", f"alter iload dc={load:g}", "op",
                  "let vout_op = v(vout)", 'echo "vout = $&vout_op"',
                  "ac dec 20 10 10meg", f"wrdata ac_{name}_{index}.txt v(vin) v(vout)", "destroy all", ""]
    lines += ["quit 0", ".endc", ".end", ""]
    title = f"Bodvane model, load sweep in the {name} range"
    return header(model, title, range_level, highest) + "\n".join(lines)


def sweep_range(model, name):
    _, lowest, highest, step, loads, curve_load = RANGES[name]
    for stale in OUT.glob(f"*_{name}*.txt"):
        stale.unlink()
    log, _, seconds = run_ngspice(model, f"sweep_{name}", sweep_deck(model, name))
    parts = sections(log)
    result = {"range": name, "seconds": seconds, "points": []}

    # continuous sweep
    expected = np.linspace(highest, lowest, int(round((highest - lowest) / step)) + 1)
    dc_file = OUT / f"dc_{name}.txt"
    problem = trouble(parts.get("dc", ""))
    sweep = {"loads": len(expected), "failed": None}
    if dc_file.is_file():
        data = measure.read_wrdata(dc_file, ["i-sweep", "v(vout)"])
        load, vout = data["i-sweep"], data["v(vout)"]
        error = 100 * (vout - NOMINAL) / NOMINAL
        np.savetxt(OUT / f"dc_{name}.csv", np.column_stack((load, vout, error)), delimiter=",",
                   header="load_a,vout_v,vout_error_pct", comments="", fmt="%.6e")
        outside = np.abs(vout - NOMINAL) > WINDOW
        sweep.update(solved=len(load), error_min=float(error.min()), error_max=float(error.max()),
                     outside=int(outside.sum()))
        if outside.any():
            sweep["first_outside"] = float(load[np.argmax(outside)])
        if len(load) < len(expected):
            sweep["failed"] = f"stopped at {load[-1] * 1e3:.3f} mA ({problem or 'no reason in the log'})"
        elif problem:
            sweep["failed"] = problem
    else:
        sweep["failed"] = problem or "no data written"
    result["sweep"] = sweep

    # AC at single loads
    for index, load in enumerate(loads):
        text = parts.get(str(index), "")
        point = {"load": load}
        vout = printed(text, "vout")
        failure = trouble(text) or regulation_failure(vout)
        ac_file = OUT / f"ac_{name}_{index}.txt"
        if failure is None and not ac_file.is_file():
            failure = "no AC data written"
        if failure:
            point["failed"] = failure
            result["points"].append(point)
            continue
        data = measure.read_wrdata(ac_file, ["frequency", "v(vin)", "v(vout)"])
        freq = data["frequency"]
        rejection = measure.rejection_db(data["v(vin)"], data["v(vout)"])
        least, where = measure.least_in_band(freq, rejection, 10e3, 1e6)
        point.update(error=100 * (vout - NOMINAL) / NOMINAL,
                     rej_1m=float(measure.value_at(freq, rejection, 1e6)),
                     least=float(least), least_at=float(where))
        if load == curve_load:
            np.savetxt(OUT / f"rejection_{name}_{load * 1e3:g}mA.csv",
                       np.column_stack((freq, rejection)), delimiter=",",
                       header="frequency_hz,rejection_db", comments="", fmt="%.6e")
        result["points"].append(point)
    return result


# STEP TRAINS

def train_deck(model, name):
    range_level, light, heavy = TRAINS[name]
    stop = DELAY + PERIODS * PERIOD
    load = f"pulse({light:g} {heavy:g} {DELAY:g} {EDGE:g} {EDGE:g} {HOLD:g} {PERIOD:g})"
    lines = ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "",
             "echo POINT op", "op", "let vout_op = v(vout)", 'echo "vout = $&vout_op"', "",
             "echo POINT tran", f"tran 10n {stop:g} 0 100n", f"wrdata train_{name}.txt v(vout)",
             "quit 0", ".endc", ".end", ""]
    title = f"Bodvane model, {2 * PERIODS} load steps in the {name} range"
    return header(model, title, range_level, load) + "\n".join(lines)


def step_train(model, name):
    _, light, heavy = TRAINS[name]
    data_file = OUT / f"train_{name}.txt"
    data_file.unlink(missing_ok=True)
    log, code, seconds = run_ngspice(model, f"train_{name}", train_deck(model, name))
    parts = sections(log)
    result = {"range": name, "light": light, "heavy": heavy, "steps": 2 * PERIODS, "seconds": seconds}
    failure = (trouble(parts.get("op", "")) or regulation_failure(printed(parts.get("op", ""), "vout"))
               or trouble(parts.get("tran", "")))
    stop = DELAY + PERIODS * PERIOD
    if failure is None and code != 0:
        failure = f"ngspice exited with code {code}"
    if failure is None and not data_file.is_file():
        failure = "no transient data written"
    if failure is None:
        data = measure.read_wrdata(data_file, ["time", "v(vout)"])
        t, v = data["time"], data["v(vout)"]
        if t[-1] < stop * (1 - 1e-6):
            failure = f"transient stopped at {t[-1] * 1e3:.3f} ms"
    if failure:
        result["failed"] = failure
        return result

    # every step in its own window
    starts = DELAY + np.arange(2 * PERIODS) * (EDGE + HOLD)
    under, over, before = measure.train_excursions(t, v, starts, EDGE + HOLD)

    # Pre-step values are compared within each load, because the two loads sit at different VOUT.
    at_light, at_heavy = before[0::2], before[1::2]
    half = PERIODS // 2
    settled = 0.0
    for values, times in ((at_light, starts[0::2]), (at_heavy, starts[1::2])):
        away = np.flatnonzero(np.abs(values - values[-1]) > SETTLED)
        if away.size:
            settled = max(settled, times[min(away[-1] + 1, len(times) - 1)])
    result.update(undershoot=max(under), overshoot=max(over),
                  undershoot_step=int(np.argmax(under)), overshoot_step=int(np.argmax(over)),
                  spread=float(max(np.ptp(at_light), np.ptp(at_heavy))),
                  spread_late=float(max(np.ptp(at_light[half:]), np.ptp(at_heavy[half:]))),
                  undershoot_late=max(under[PERIODS:]), overshoot_late=max(over[PERIODS:]),
                  settled=float(settled),
                  drift_light=float(at_light[-1] - at_light[0]), drift_heavy=float(at_heavy[-1] - at_heavy[0]),
                  vout_light=float(at_light.mean()), vout_heavy=float(at_heavy.mean()),
                  samples=len(t))
    np.savetxt(OUT / f"train_{name}_steps.csv",
               np.column_stack((starts, before, under, over)), delimiter=",",
               header="step_s,vout_before_v,undershoot_v,overshoot_v", comments="", fmt="%.6e")
    return result


# DOCUMENT

SOURCE = "model, typical"


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":!doc/model_sweeps.rst"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if changed:
        commit = f"{commit} with uncommitted changes"
    return {"commit": commit, "date": datetime.date.today().isoformat()}


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=100) + "\n"


def table(head, rows):
    cells = [head] + rows
    widths = [max(len(row[i]) for row in cells) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(head), rule] + [line(row) for row in rows] + [rule]) + "\n"


def load_text(load):
    return f"{load * 1e3:g} mA" if load >= 1e-3 else f"{load * 1e6:g} uA"


def seconds_text(seconds):
    return f"{seconds:.2f} s" if seconds < 10 else f"{seconds:.0f} s"


def sweep_section(record):
    if record is None:
        return [paragraph("The load sweeps have not been run yet (``make model-sweeps``).")]
    failed = sum("failed" in point for result in record["ranges"] for point in result["points"])
    failed += sum(result["sweep"]["failed"] is not None or result["sweep"].get("outside", 0) > 0
                  for result in record["ranges"])
    lines = [paragraph(f"These figures were run from commit {record['commit']} on {record['date']}.",
                       "The error is VOUT less 1.2 V, in percent of 1.2 V.",
                       "Rejection is VIN over VOUT, both at the die.",
                       "No point failed." if failed == 0 else f"{failed} entries below record a failure.")]

    lines += ["Continuous sweep", "~~~~~~~~~~~~~~~~", "",
              paragraph("The load was swept in a DC analysis from the heaviest load down, in steps of"
                        " 50 uA in the high range and 5 uA in the low range.")]
    rows = []
    for result in record["ranges"]:
        sweep = result["sweep"]
        _, lowest, highest, *_ = RANGES[result["range"]]
        span = f"{load_text(lowest)} to {load_text(highest)}"
        if "solved" not in sweep:
            rows.append([result["range"], span, "0", "failed", sweep["failed"], SOURCE])
            continue
        notes = [sweep["failed"]] if sweep["failed"] else []
        if sweep["outside"]:
            notes.append(f"{sweep['outside']} points out of regulation from"
                         f" {load_text(sweep['first_outside'])}")
        rows.append([result["range"], span, f"{sweep['solved']} of {sweep['loads']}",
                     f"{sweep['error_min']:+.3f} to {sweep['error_max']:+.3f}",
                     ", ".join(notes) or "none", SOURCE])
    lines += [table(["Range", "Loads", "Points solved", "VOUT error %", "Failures", "Source"], rows)]

    lines += ["Single loads", "~~~~~~~~~~~~", "",
              paragraph("Each load was solved for its operating point and then swept in AC from 10 Hz"
                        " to 10 MHz with 20 points a decade.")]
    rows = []
    for result in record["ranges"]:
        for point in result["points"]:
            load = load_text(point["load"])
            if "failed" in point:
                rows.append([load, result["range"], "failed", point["failed"], "", "", SOURCE])
                continue
            rows.append([load, result["range"], f"{point['error']:+.3f}", f"{point['rej_1m']:.1f}",
                         f"{point['least']:.1f}", f"{point['least_at'] / 1e3:.0f} kHz", SOURCE])
    head = ["Load", "Range", "VOUT error %", "Rejection at 1 MHz dB",
            "Least rejection 10 kHz to 1 MHz dB", "Least at", "Source"]
    lines += [table(head, rows)]
    times = " and ".join(f"{seconds_text(result['seconds'])} in the {result['range']} range"
                         for result in record["ranges"])
    lines += [paragraph(f"Each range ran as one ngspice run, taking {times}.")]
    return lines


def train_section(record):
    if record is None:
        return [paragraph("The step trains have not been run yet (``make step-train``).")]
    lines = [paragraph(f"These figures were run from commit {record['commit']} on {record['date']}.",
                       f"The load sink is a pulse source with {EDGE * 1e6:g} us edges and"
                       f" {HOLD * 1e6:g} us holds, so a step starts every {(EDGE + HOLD) * 1e6:g} us"
                       f" and {PERIODS} periods give {2 * PERIODS} steps.",
                       "Undershoot and overshoot are taken within each step against VOUT at its start.",
                       "The pre-step spread is the larger of the spreads of VOUT before the rising steps"
                       " and before the falling steps, over the whole train and over its second half.")]
    rows = []
    for result in record["trains"]:
        name = f"{result['range']}, {load_text(result['light'])} to {load_text(result['heavy'])}"
        if "failed" in result:
            rows.append([name, str(result["steps"]), "failed", result["failed"], "", "",
                         seconds_text(result["seconds"]), SOURCE])
            continue
        rows.append([name, str(result["steps"]), f"{result['undershoot'] * 1e3:.2f}",
                     f"{result['overshoot'] * 1e3:.2f}", f"{result['spread'] * 1e3:.3f}",
                     f"{result['spread_late'] * 1e3:.3f}", seconds_text(result["seconds"]), SOURCE])
    head = ["Range", "Steps", "Largest undershoot mV", "Largest overshoot mV", "Pre-step spread mV",
            "Second half mV", "Run time", "Source"]
    lines += [table(head, rows)]
    for result in record["trains"]:
        if "failed" in result:
            continue
        sentences = [f"In the {result['range']} range VOUT stood at {result['vout_light']:.4f} V on"
                     f" average before the rising steps and at {result['vout_heavy']:.4f} V before the"
                     " falling ones.",
                     f"From the first step to the last these values moved by"
                     f" {result['drift_light'] * 1e3:+.3f} mV and {result['drift_heavy'] * 1e3:+.3f} mV.",
                     f"The largest undershoot came at step {result['undershoot_step'] + 1} and the"
                     f" largest overshoot at step {result['overshoot_step'] + 1}."]
        sentences.append(f"Before every step VOUT came within {SETTLED * 1e6:g} uV of its value at the end"
                         f" of the train by {result['settled'] * 1e3:.2f} ms and stayed there.")
        sentences.append(f"Over the second half of the train the largest undershoot was"
                         f" {result['undershoot_late'] * 1e3:.2f} mV and the largest overshoot"
                         f" {result['overshoot_late'] * 1e3:.2f} mV.")
        lines += [paragraph(*sentences)]
    return lines


def bench_agreement(model):
    values = model["run"].parents[1] / "values.csv"
    if not values.is_file():
        return None
    for line in values.read_text().splitlines():
        fields = line.split(",")
        if fields[0] == "model_agreement":
            return float(fields[2])
    return None


def write_document(model):
    agreement = bench_agreement(model)
    match = (f"where its rejection at 1 MHz is within {agreement:.2f} dB of the transistors' figure"
             if agreement is not None else "where its rejection at 1 MHz is fitted to the transistors' figure")
    records = {}
    for key in ("sweeps", "steps"):
        path = OUT / f"{key}.json"
        records[key] = json.loads(path.read_text()) if path.is_file() else None
    stamp = provenance()
    settings = model["settings"]
    lines = [f".. Generated by scripts/model_sweeps.py from commit {stamp['commit']} on {stamp['date']}."
             " Do not edit.", "",
             "Behavioural model across the load ranges", "=" * 40, "",
             paragraph("The Verilog-A model (model/bodvane_ldo.va) is calibrated by the model bench at"
                       f" 20 mA in the high range, {match}. Away from that point its load dependence comes only from the EKV laws of its"
                       " devices. We ran it across both load ranges and through long trains of load steps."),
             paragraph("Every figure below comes from the model calibrated at typical, with the supply at"
                       f" {settings['vdd']} V, {settings['temp']} C and VREF at {settings['vref']} V,"
                       " on the project's board fixture (benches/board.inc). The parameters are those of"
                       f" ``{model['run'].relative_to(ROOT)}/bodvane_ldo.params``, made by"
                       " ``make model-params``."),
             paragraph("Every operating point was checked. A point has failed when ngspice reports a"
                       " failed analysis or when VOUT lies more than 0.1 V from 1.2 V, and a failed"
                       " point gives its reason in place of a figure. Note that the transistors"
                       f" themselves settle at {float(model['vout0']):.4f} V at 20 mA, which the model"
                       " reproduces there by construction."),
             "Load sweep", "----------", ""]
    lines += sweep_section(records["sweeps"])
    lines += ["Step trains", "-----------", ""]
    lines += train_section(records["steps"])
    lines += ["Curves", "------", "",
              paragraph("The rejection against frequency at 20 mA in the high range and at 1 mA in the"
                        " low range, the continuous DC sweeps and the figures of every step are written"
                        " as CSV to build/model_sweeps/ for plotting.")]
    DOC.write_text("\n".join(lines).rstrip() + "\n")


# COMMANDS

def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("sweeps", "steps"):
        sys.exit("usage: model_sweeps.py sweeps|steps <model bench run folder>")
    model = calibration(sys.argv[2])
    if sys.argv[1] == "sweeps":
        record = {"ranges": [sweep_range(model, name) for name in RANGES]}
    else:
        record = {"trains": [step_train(model, name) for name in TRAINS]}
    record.update(provenance())
    (OUT / f"{sys.argv[1]}.json").write_text(json.dumps(record, indent=1))
    write_document(model)


if __name__ == "__main__":
    main()
