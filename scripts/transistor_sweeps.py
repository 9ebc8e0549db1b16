#!/usr/bin/env python3
import csv
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "build/sweep_base/spec/psrr_high/typical"
OUT = ROOT / "build/transistor_sweeps"
RUNS = OUT / "runs"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

VOUT_TARGET = 1.2
VIN_NOMINAL = 1.55
VIN_REJECTION = 1.45

REJECTION_LOADS = [("high", 20e-3), ("high", 5e-3), ("high", 1e-3),
                   ("low", 2e-3), ("low", 0.1e-3), ("low", 0.01e-3)]
LOOP_LOADS = [("high", 0.1e-3), ("high", 0.5e-3), ("high", 2e-3), ("high", 8e-3), ("high", 20e-3),
              ("low", 10e-6), ("low", 50e-6), ("low", 200e-6), ("low", 800e-6), ("low", 2e-3)]
CAPACITOR_LOADS = [("high", 20e-3), ("low", 2e-3)]
CAPACITORS = [(0.5e-6, 10e-3), (0.7e-6, 10e-3), (1.5e-6, 10e-3), (2.2e-6, 10e-3), (1e-6, 1e-3), (1e-6, 100e-3)]
TEMPERATURE_LOADS = [("high", 20e-3), ("high", 1e-3), ("low", 10e-6)]
TEMPERATURES = [-20, 27, 100]

# step timing, in seconds
STEP_RISE = 20e-6
STEP_FALL = 120e-6
STEP_EDGE = 1e-6
STEP_END = 220e-6
LOAD_STEP = (2e-3, 20e-3)
LINE_STEP = (1.45, 1.65)
LINE_LOAD = 20e-3


# DECK PIECES

def header(vdd, temperature):
    lines = (BASE / "run.sp").read_text().splitlines()
    try:
        end = lines.index(".include cells.spice")
    except ValueError:
        sys.exit(f"{BASE / 'run.sp'}: no '.include cells.spice' line")
    kept = []
    seen = set()
    for line in lines[1:end + 1]:
        if line.startswith(".temp"):
            line = f".temp {temperature}"
            seen.add("temp")
        elif line.startswith(".param vdd="):
            line = f".param vdd={vdd}"
            seen.add("vdd")
        kept.append(line)
    if seen != {"temp", "vdd"}:
        sys.exit(f"{BASE / 'run.sp'}: header lacks .temp or .param vdd")
    return "\n".join(kept)


def deck(title, vdd, temperature, circuit, control):
    return f"""{title}
{header(vdd, temperature)}
.include {ROOT / 'cells/bodvane_core.sp'}
.include {ROOT / 'benches/board.inc'}

{circuit.strip()}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 0 0
{control.strip()}
.endc
.end
"""


def tag(band, load):
    return f"{band}_{load * 1e3:g}m" if load >= 1e-3 else f"{band}_{load * 1e6:g}u"


def range_level(band):
    return 1.2 if band == "high" else 0


def checked_op(name, band, load, body):
    """Control text for one load: set load and range, find the operating point, check VOUT."""
    lines = [
        f"alter iload dc = {load:g}",
        f"alter vrange dc = {range_level(band)}",
        "op",
        "let vout_op = v(vout)",
        f"let deviation = 1e6*(vout_op - {VOUT_TARGET})",
        f'echo "point_deviation_uv {name} = $&deviation"',
        f"if abs(vout_op - {VOUT_TARGET}) gt 0.1",
        f'  echo "point_failed {name} VOUT $&vout_op V at the operating point, outside 1.2 V +- 0.1 V"',
    ]
    if body:
        lines.append("else")
        lines += ["  " + line for line in body]
    lines.append("end")
    return "\n".join(lines)


# RUNNING

class Runner:
    def __init__(self):
        self.count = 0
        self.seconds = 0.0
        RUNS.mkdir(parents=True, exist_ok=True)
        shutil.copy(BASE / "cells.spice", RUNS / "cells.spice")
        shutil.copy(SPICEINIT, RUNS / ".spiceinit")

    def run(self, name, text):
        """Run one deck and return its operating points (VOUT by point) and failed points (reason by point)."""
        path = RUNS / f"{name}.sp"
        path.write_text(text)
        for stale in RUNS.glob(f"{name}_*.dat"):
            stale.unlink()
        env = dict(os.environ, PDK="ihp-sg13g2")
        env.setdefault("PDK_ROOT", "/opt/pdk")
        start = time.monotonic()
        self.count += 1
        result = subprocess.run(["ngspice", "-b", path.name], cwd=RUNS, env=env,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        code = result.returncode
        elapsed = time.monotonic() - start
        self.seconds += elapsed
        (RUNS / f"{name}.log").write_text(log)
        print(f"  {name}: {elapsed:.0f} s, exit {code}", flush=True)

        vout = {}
        failed = {}
        for line in log.splitlines():
            words = line.split()
            if len(words) >= 4 and words[0] == "point_deviation_uv" and words[2] == "=":
                vout[words[1]] = VOUT_TARGET + 1e-6 * float(words[3])
            elif len(words) >= 2 and words[0] == "point_failed":
                failed[words[1]] = " ".join(words[2:])
        if code != 0:
            errors = [line.strip() for line in log.splitlines() if "error" in line.lower()]
            self.crash = f"ngspice exit {code}" + (f" ({errors[-1]})" if errors else "")
        else:
            self.crash = None
        return vout, failed

    def outcome(self, name, point, vout, failed, files):
        """Return None for a good point or the reason it failed."""
        if point in failed:
            return failed[point]
        missing = [path.name for path in files if not path.is_file()]
        if point not in vout:
            return f"no operating point ({self.crash or 'see ' + name + '.log'})"
        if missing:
            return f"no result file {', '.join(missing)} ({self.crash or 'see ' + name + '.log'})"
        return None


def write_csv(name, fields, rows):
    with open(OUT / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(fields)
        writer.writerows(rows)


def fmt(value, digits=6):
    return "" if value is None else f"{value:.{digits}g}"


# REJECTION

def rejection(runner, points):
    circuit = """
vsupply supply 0 dc {vdd} ac 1
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vin vout refsrc rangesrc fb fb vx vx bodvane_open_board
iload vout 0 20m
"""
    blocks = ["save vin vout"]
    files = {}
    for band, load in REJECTION_LOADS:
        point = tag(band, load)
        files[point] = RUNS / f"rejection_{point}.dat"
        blocks.append(checked_op(point, band, load, [
            "ac dec 20 1k 100meg",
            "let vin_ac = v(vin)",
            "let vout_ac = v(vout)",
            f"wrdata {files[point].name} vin_ac vout_ac",
        ]))
    text = deck("Bodvane transistor sweep, supply rejection", VIN_REJECTION, 27, circuit, "\n\n".join(blocks))
    vout, failed = runner.run("rejection", text)

    curves = []
    for band, load in REJECTION_LOADS:
        point = tag(band, load)
        reason = runner.outcome("rejection", point, vout, failed, [files[point]])
        record = dict(sweep="rejection", range=band, load_a=load, vin_v=VIN_REJECTION, temp_c=27)
        if reason is None:
            data = measure.read_wrdata(files[point], ["frequency", "vin_ac", "vout_ac"])
            freq = data["frequency"].real
            values = measure.rejection_db(data["vin_ac"], data["vout_ac"])
            least, at = measure.least_in_band(freq, values, 10e3, 1e6)
            record.update(status="ok", value=least, unit="dB", at_hz=at, vout_v=vout[point])
            curves += [(band, fmt(load * 1e3), fmt(f), fmt(r)) for f, r in zip(freq, values)]
        else:
            record.update(status="failed", reason=reason, vout_v=vout.get(point))
        points.append(record)
    write_csv("rejection.csv", ["range", "load_ma", "freq_hz", "rejection_db"], curves)


# PHASE MARGIN

LOOP_CIRCUIT = """
vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vin vout refsrc rangesrc fbdiv fbea vx vx bodvane_open_board
iload vout 0 20m

* TIAN PROBE
vprobe fbdiv fbea dc 0 ac 0
iprobe 0 fbdiv dc 0 ac 0
"""


def tian(filename):
    """Control lines of the two Tian runs at FB, writing the loop gain to filename."""
    return [
        "alter vprobe acmag = 1",
        "alter iprobe acmag = 0",
        "ac dec 20 10 100meg",
        "let v1 = v(fbdiv)",
        "let i1 = i(vprobe)",
        "set first = $curplot",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        "ac dec 20 10 100meg",
        "let v1 = {$first}.v1",
        "let i1 = {$first}.i1",
        "let v2 = v(fbdiv)",
        "let i2 = i(vprobe)",
        "alter iprobe acmag = 0",
        "let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))",
        f"wrdata {filename} loop",
    ]


def loop_margin(runner, points):
    blocks = ["save vout fbdiv vprobe#branch"]
    files = {}
    for band, load in LOOP_LOADS:
        point = tag(band, load)
        files[point] = RUNS / f"loop_{point}.dat"
        blocks.append(checked_op(point, band, load, tian(files[point].name)))
    text = deck("Bodvane transistor sweep, loop margin", VIN_NOMINAL, 27, LOOP_CIRCUIT, "\n\n".join(blocks))
    vout, failed = runner.run("loop", text)

    curves = []
    for band, load in LOOP_LOADS:
        point = tag(band, load)
        reason = runner.outcome("loop", point, vout, failed, [files[point]])
        record = dict(sweep="phase_margin", range=band, load_a=load, vin_v=VIN_NOMINAL, temp_c=27)
        if reason is None:
            data = measure.read_wrdata(files[point], ["frequency", "loop"])
            freq = data["frequency"].real
            try:
                margin, crossover = measure.phase_margin(freq, data["loop"])
            except ValueError as error:
                reason = f"no margin: {error}"
            else:
                record.update(status="ok", value=margin, unit="deg", at_hz=crossover, vout_v=vout[point])
                loop_db = 20 * np.log10(np.abs(data["loop"]))
                loop_deg = np.degrees(np.unwrap(np.angle(data["loop"])))
                curves += [(band, fmt(load * 1e3), fmt(f), fmt(g), fmt(p)) for f, g, p in zip(freq, loop_db, loop_deg)]
        if reason is not None:
            record.update(status="failed", reason=reason, vout_v=vout.get(point))
        points.append(record)
    write_csv("loop_gain.csv", ["range", "load_ma", "freq_hz", "gain_db", "phase_deg"], curves)


def capacitor(runner, points):
    """Phase margin at the heaviest load of each range with other output capacitors and ESR."""
    blocks = ["save vout fbdiv vprobe#branch"]
    files = {}
    for cout, esr in CAPACITORS:
        for band, load in CAPACITOR_LOADS:
            point = f"{tag(band, load)}_{cout * 1e9:g}n_{esr * 1e3:g}m"
            files[point] = RUNS / f"capacitor_{point}.dat"
            blocks.append(f"alter c.xboard.xoutput.cout {cout:g}\nalter r.xboard.xoutput.resr {esr:g}\n"
                          + checked_op(point, band, load, tian(files[point].name)))
    text = deck("Bodvane transistor sweep, output capacitor", VIN_NOMINAL, 27, LOOP_CIRCUIT, "\n\n".join(blocks))
    vout, failed = runner.run("capacitor", text)

    for cout, esr in CAPACITORS:
        for band, load in CAPACITOR_LOADS:
            point = f"{tag(band, load)}_{cout * 1e9:g}n_{esr * 1e3:g}m"
            reason = runner.outcome("capacitor", point, vout, failed, [files[point]])
            record = dict(sweep="capacitor", range=band, load_a=load, vin_v=VIN_NOMINAL, temp_c=27,
                          cout_f=cout, esr_ohm=esr)
            if reason is None:
                data = measure.read_wrdata(files[point], ["frequency", "loop"])
                try:
                    margin, crossover = measure.phase_margin(data["frequency"].real, data["loop"])
                except ValueError as error:
                    reason = f"no margin: {error}"
                else:
                    record.update(status="ok", value=margin, unit="deg", at_hz=crossover, vout_v=vout[point])
            if reason is not None:
                record.update(status="failed", reason=reason, vout_v=vout.get(point))
            points.append(record)


# STEPS

def pwl(low, high):
    corners = [(0, low), (STEP_RISE, low), (STEP_RISE + STEP_EDGE, high),
               (STEP_FALL, high), (STEP_FALL + STEP_EDGE, low), (STEP_END, low)]
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in corners) + ")"


def stepped(t, low, high):
    return np.interp(t, [0, STEP_RISE, STEP_RISE + STEP_EDGE, STEP_FALL, STEP_FALL + STEP_EDGE, STEP_END],
                     [low, low, high, high, low, low])


def step(runner, points, name, vdd, source, load, drive):
    circuit = f"""
{source}
vref refsrc 0 {{vref}}
vrange rangesrc 0 1.2
xboard supply vin vin vout refsrc rangesrc fb fb vx vx bodvane_open_board
{load}
"""
    data_file = RUNS / f"{name}_wave.dat"
    control = f"""save vout
op
let vout_op = v(vout)
let deviation = 1e6*(vout_op - {VOUT_TARGET})
echo "point_deviation_uv {name} = $&deviation"
if abs(vout_op - {VOUT_TARGET}) gt 0.1
  echo "point_failed {name} VOUT $&vout_op V at the operating point, outside 1.2 V +- 0.1 V"
else
  tran 5n {STEP_END:g} 0 20n
  wrdata {data_file.name} vout
end
"""
    title = "Bodvane transistor sweep, " + name.replace("_", " ")
    vout, failed = runner.run(name, deck(title, vdd, 27, circuit, control))
    reason = runner.outcome(name, name, vout, failed, [data_file])
    if reason is None:
        data = measure.read_wrdata(data_file, ["time", "vout"])
        t = data["time"].real
        v = data["vout"].real
        rise = measure.step_excursion(t[t < STEP_FALL], v[t < STEP_FALL], STEP_RISE)
        fall = measure.step_excursion(t, v, STEP_FALL)
        waves = [(fmt(a, 9), fmt(b), fmt(c, 9)) for a, b, c in zip(t, stepped(t, *drive[1]), v)]
    else:
        waves = []
    write_csv(f"{name}.csv", ["time_s", drive[0], "vout_v"], waves)
    for edge in ("rise", "fall"):
        for index, side in enumerate(("undershoot", "overshoot")):
            record = dict(sweep=name, range="high", load_a=LINE_LOAD if name == "line_step" else None,
                          vin_v=vdd if name == "load_step" else None, temp_c=27, edge=edge, figure=side)
            if reason is None:
                excursion = rise if edge == "rise" else fall
                record.update(status="ok", value=excursion[index] * 1e3, unit="mV", vout_v=vout[name])
            else:
                record.update(status="failed", reason=reason, vout_v=vout.get(name))
            points.append(record)


def load_step(runner, points):
    low, high = LOAD_STEP
    step(runner, points, "load_step", VIN_NOMINAL,
         "vsupply supply 0 {vdd}", f"iload vout 0 {pwl(low, high)}", ("load_a", LOAD_STEP))


def line_step(runner, points):
    low, high = LINE_STEP
    step(runner, points, "line_step", low,
         f"vsupply supply 0 dc {{vdd}} {pwl(low, high)}", f"iload vout 0 {LINE_LOAD:g}", ("vin_v", LINE_STEP))


# TEMPERATURE

def temperature(runner, points):
    circuit = """
vsupply supply 0 {vdd}
vref refsrc 0 {vref}
vrange rangesrc 0 1.2
xboard supply vin vin vout refsrc rangesrc fb fb vx vx bodvane_open_board
iload vout 0 20m
"""
    for celsius in TEMPERATURES:
        name = f"temperature_{celsius}c".replace("-", "m")
        blocks = ["save vout"] + [checked_op(tag(band, load), band, load, []) for band, load in TEMPERATURE_LOADS]
        title = f"Bodvane transistor sweep, output at {celsius} C"
        vout, failed = runner.run(name, deck(title, VIN_NOMINAL, celsius, circuit, "\n\n".join(blocks)))
        for band, load in TEMPERATURE_LOADS:
            point = tag(band, load)
            reason = runner.outcome(name, point, vout, failed, [])
            record = dict(sweep="temperature", range=band, load_a=load, vin_v=VIN_NOMINAL, temp_c=celsius)
            if reason is None:
                error = vout[point] - VOUT_TARGET
                record.update(status="ok", value=error * 1e3, unit="mV", vout_v=vout[point],
                              percent=100 * error / VOUT_TARGET)
            else:
                record.update(status="failed", reason=reason, vout_v=vout.get(point))
            points.append(record)


# SUMMARY

def summary(points):
    def load_text(record):
        load = record["load_a"]
        return f"{load * 1e3:g} mA" if load >= 1e-3 else f"{load * 1e6:g} uA"

    def figure(record, form):
        if record["status"] != "ok":
            return f"FAILED, {record['reason']}"
        return form.format(**record, at_khz=record.get("at_hz", 0) / 1e3)

    print("\nLeast rejection, 10 kHz to 1 MHz, VIN 1.45 V")
    for record in (r for r in points if r["sweep"] == "rejection"):
        print(f"  {record['range']:4} {load_text(record):>7}  "
              + figure(record, "{value:.1f} dB at {at_khz:.0f} kHz"))
    good = [r for r in points if r["sweep"] == "rejection" and r["status"] == "ok"]
    if good:
        least = measure.worst(good, "value", "min")
        print(f"  least of all: {least['value']:.1f} dB, {least['range']} range at {load_text(least)}")

    print("\nPhase margin, VIN 1.55 V")
    for record in (r for r in points if r["sweep"] == "phase_margin"):
        print(f"  {record['range']:4} {load_text(record):>7}  "
              + figure(record, "{value:.1f} deg, crossover {at_khz:.1f} kHz"))
    for band in ("high", "low"):
        good = [r for r in points if r["sweep"] == "phase_margin" and r["range"] == band and r["status"] == "ok"]
        if good:
            least = measure.worst(good, "value", "min")
            print(f"  least in the {band} range: {least['value']:.1f} deg at {load_text(least)}")

    print("\nPhase margin against the output capacitor, VIN 1.55 V")
    for record in (r for r in points if r["sweep"] == "capacitor"):
        print(f"  {record['cout_f'] * 1e6:.1f} uF {record['esr_ohm'] * 1e3:5.0f} mOhm {record['range']:4} "
              f"{load_text(record):>7}  " + figure(record, "{value:.1f} deg, crossover {at_khz:.1f} kHz"))

    print("\nSteps, 1 us edges")
    for name, caption in (("load_step", "load 2 to 20 mA, VIN 1.55 V"), ("line_step", "VIN 1.45 to 1.65 V, 20 mA")):
        records = [r for r in points if r["sweep"] == name]
        if not records:
            continue
        if any(r["status"] != "ok" for r in records):
            print(f"  {caption}: FAILED, {records[0]['reason']}")
            continue
        value = {(r["edge"], r["figure"]): r["value"] for r in records}
        print(f"  {caption}: rising edge {value['rise', 'undershoot']:.2f} mV under, "
              f"{value['rise', 'overshoot']:.2f} mV over; falling edge {value['fall', 'undershoot']:.2f} mV under, "
              f"{value['fall', 'overshoot']:.2f} mV over")

    print("\nVOUT error against temperature, VIN 1.55 V")
    for record in (r for r in points if r["sweep"] == "temperature"):
        print(f"  {record['temp_c']:>4} C {record['range']:4} {load_text(record):>7}  "
              + figure(record, "VOUT {vout_v:.5f} V, error {value:+.2f} mV ({percent:+.2f} %)"))


def main():
    if not (BASE / "run.sp").is_file() or not (BASE / "cells.spice").is_file():
        sys.exit(f"{BASE}: no run.sp or cells.spice (make transistor-sweeps builds them)")
    OUT.mkdir(parents=True, exist_ok=True)
    runner = Runner()
    points = []
    print("Transistor sweeps, typical corner")
    for sweep in (rejection, loop_margin, capacitor, load_step, line_step, temperature):
        sweep(runner, points)

    fields = ["sweep", "range", "load_a", "vin_v", "temp_c", "cout_f", "esr_ohm", "edge", "figure",
              "status", "value", "unit", "at_hz", "vout_v", "reason"]
    write_csv("points.csv", fields,
              [[fmt(r.get(key), 9) if isinstance(r.get(key), float) else r.get(key, "") for key in fields] for r in points])
    summary(points)

    failures = [r for r in points if r["status"] != "ok"]
    print(f"\n{runner.count} ngspice runs, {runner.seconds:.0f} s; {len(failures)} of {len(points)} points failed")


if __name__ == "__main__":
    main()
