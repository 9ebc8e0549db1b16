#!/usr/bin/env python3
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import numpy as np  # noqa: E402

import measure  # noqa: E402

HOLDS = ("vin", "g", "vout", "vx", "eao", "fb")
SOURCES = {"supply": "vsupply", "in": "vvin", "g": "vg", "vout": "vvout", "vx": "vvx", "eao": "veao", "fb": "vfb"}

# BLOCK RUNS
# name: (held ports, driven port, recorded vectors)
RUNS = {
    "reference": ((), "supply", ["v(vin)", "v(vout)", "v(xboard.xdut.g)", "v(vx)", "v(xboard.xdut.eao)", "v(fb)"]),
    "y_in": (HOLDS, "in", ["v(vin)", "i(vg)", "i(vvout)"]),
    "y_g": (HOLDS, "g", ["i(vg)", "i(vvout)"]),
    "y_vout": (HOLDS, "vout", ["i(vg)", "i(vvout)"]),
    "y_vx": (HOLDS, "vx", ["i(vg)", "i(vvout)", "v(xboard.xdut.xdriver.vxl)"]),
    "y_eao": (HOLDS, "eao", ["i(vg)", "i(vvout)"]),
    "x_in": (("vin", "g", "vout", "eao", "fb"), "in", ["v(vin)", "v(vx)"]),
    "x_g": (("vin", "g", "vout", "eao", "fb"), "g", ["v(vx)"]),
    "x_vout": (("vin", "g", "vout", "eao", "fb"), "vout", ["v(vx)"]),
    "x_eao": (("vin", "g", "vout", "eao", "fb"), "eao", ["v(vx)"]),
    "e_in": (("vin", "g", "vout", "vx", "fb"), "in", ["v(vin)", "v(xboard.xdut.eao)"]),
    "e_g": (("vin", "g", "vout", "vx", "fb"), "g", ["v(xboard.xdut.eao)"]),
    "e_fb": (("vin", "g", "vout", "vx", "fb"), "fb", ["v(xboard.xdut.eao)"]),
    "e_vout": (("vin", "g", "vout", "vx", "fb"), "vout", ["v(xboard.xdut.eao)"]),
    "e_vx": (("vin", "g", "vout", "vx", "fb"), "vx", ["v(xboard.xdut.eao)"]),
    "low_e_fb": (("vin", "g", "vout", "vx", "fb"), "fb", ["v(xboard.xdut.eao)"]),
    "f_vout": (("vin", "g", "vout", "vx", "eao"), "vout", ["v(fb)"]),
}

# Driver devices by their terminals, (ends, gate, model), so that the fingers of an extracted
# driver are found as well as the schematic's devices. MO is the four output cascodes together.
DRIVER = {
    "md": (("G", "VIN"), "GATE", "sg13_hv_pmos"), "mj": (("nj", "VINF"), "VXL", "sg13_hv_pmos"),
    "mi": (("mid", "VINF"), "VX", "sg13_hv_pmos"), "mn1": (("n1", "GND"), "EAO", "sg13_hv_nmos"),
    "mo": (("nj", None), "vcn", "sg13_hv_nmos"),
}
DEVICES = {"mr": ["xpass.xmr.nsg13_hv_pmos"]}
QUANTITIES = ("ids", "gm")


def ac_run(name, holds, driven, vectors):
    lines = [f"* {name}"]
    for port in HOLDS:
        lines.append(f"alter c{port} {100 if port in holds else 1e-20}")
    for port, source in SOURCES.items():
        lines.append(f"alter {source} acmag={1 if port == driven else 0}")
    lines.append("ac dec 5 1 10meg")
    lines.append(f"wrdata {name}.txt " + " ".join(vectors))
    lines.append("destroy all")
    return "\n".join(lines)


def driver_devices(netlist):
    """Instance paths in the driver of each key of DRIVER, one per finger where it is extracted."""
    body, inside = [], False
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == "ldo_driver"
        elif fields and fields[0].lower() == ".ends":
            inside = False
        elif inside and fields and fields[0][0] in "xX":
            body.append(fields)
    found = {}
    for key, ((first, second), gate, model) in DRIVER.items():
        paths = []
        for fields in body:
            if len(fields) < 6 or fields[5] != model or fields[2].lower() != gate.lower():
                continue
            ends = [fields[1].lower(), fields[3].lower()]
            if first.lower() in ends:
                ends.remove(first.lower())
                if second is None or ends[0] == second.lower():
                    paths.append(f"xdriver.{fields[0].lower()}.n{model}")
        if not paths:
            raise ValueError(f"no driver device with the terminals of {key}")
        found[key] = paths
    return found


def characterise(folder, name, load, range_level, runs):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    devices = ["let supply_current = -i(vsupply)", 'echo "supply_current = $&supply_current"']
    for key, paths in {**DEVICES, **driver_devices(netlist)}.items():
        for quantity in QUANTITIES:
            total = " + ".join(f"@n.xboard.xdut.{path}[{quantity}]" for path in paths)
            devices.append(f"let {key}_{quantity} = {total}")
            devices.append(f'echo "{key}_{quantity} = $&{key}_{quantity}"')
    runs = "\n\n".join(ac_run(name, *RUNS[name]) for name in runs)
    template = (ROOT / "model" / "characterise.sp").read_text()
    deck = template.format(root=ROOT, range=range_level, load=load, devices="\n".join(devices),
                           runs=runs)
    title, body = deck.split("\n", 1)
    body = body.replace("op.txt", f"{Path(name).stem}_op.txt")
    (folder / name).write_text(f"{title}\n{header}\n{netlist}\n{body}")
    return run_ngspice(folder, name)


def run_ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "rror" in result.stderr:
        raise RuntimeError(f"{deck} failed, see {log}")
    if "source stepping failed" in log.read_text():
        raise RuntimeError(f"{deck}: the operating point did not converge, see {log}")
    return parse_prints(log.read_text())


def parse_prints(text):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            try:
                values[parts[0].strip()] = float(parts[1].split()[0].split(",")[0])
            except (ValueError, IndexError):
                continue
    return values


# LAWS
# The same device laws as model/bodvane_ldo.va, for calibration and for their small-signal part.

def thermal_voltage(temp_c):
    return 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19


def ekv(v, i_spec, v_t, n, ut):
    return i_spec * math.log1p(math.exp((v - v_t) / (2 * n * ut))) ** 2


def ekv_fit(v0, i0, gm0, n, ut):
    """Specific current and threshold that give i0 and gm0 at v0."""
    ratio = gm0 * n * ut / i0
    if not 0 < ratio < 1:
        raise ValueError(f"gm/I of {gm0 / i0:.3g} /V does not fit slope factor {n}")
    low, high = -40.0, 40.0
    for _ in range(200):
        x = 0.5 * (low + high)
        sigmoid = 1 / (1 + math.exp(-x))
        if sigmoid / math.log1p(math.exp(x)) > ratio:
            low = x
        else:
            high = x
    v_t = v0 - 2 * n * ut * x
    return i0 / math.log1p(math.exp(x)) ** 2, v_t


def ekv_inverse(i, i_spec, v_t, n, ut):
    return v_t + 2 * n * ut * math.log(math.expm1(math.sqrt(i / i_spec)))


def derivative(function, x, step=1e-6):
    return (function(x + step) - function(x - step)) / (2 * step)


# REMAINDER FITS

def admittance_fit(y0, y1, w1):
    """g + c*s + k*s/(s + 3*w1), exact at DC and at w1."""
    g = y0.real
    k = 10 * (y1.real - g)
    c = (y1.imag - 0.3 * k) / w1
    return g, c, k


def transfer_fit(h0, h1):
    """h + ka*s/(s + w1/3) + kb*s/(s + 3*w1), exact at DC and at w1."""
    h = h0.real
    matrix = np.array([[0.9, 0.1], [0.3, 0.3]])
    ka, kb = np.linalg.solve(matrix, [h1.real - h, h1.imag])
    return h, ka, kb


def board_admittance(freq):
    """The output branch of benches/board.inc: bond wire and ESL, ESR, capacitor."""
    s = 2j * math.pi * freq
    return 1 / (s * 1.5e-9 + 10e-3 + 1 / (s * 1e-6))


def corner_frequency(freq, response):
    magnitude = np.abs(response)
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise ValueError("no corner in the swept range")
    j = below[0]
    return float(np.exp(np.interp(math.log(target), np.log(magnitude[[j, j - 1]]),
                                  np.log(freq[[j, j - 1]]))))


# CALIBRATION

F0, F1 = 10.0, 1e6
FULL_LOAD, LOW_LOAD = 20e-3, 1e-3
PORTS_G = ("in", "g", "out", "x", "e")
RUN_OF = {"in": "in", "g": "g", "out": "vout", "x": "vx", "e": "eao", "fb": "fb"}


def responses(folder):
    """Measured port responses at F0 and F1: admittances into G and VOUT, transfers to VX, EAO, FB."""
    def load(run, vector, per_vin=False):
        names = ["frequency", vector] + (["v(vin)"] if per_vin else [])
        data = measure.read_wrdata(folder / f"{run}.txt", names)
        value = data[vector] / data["v(vin)"] if per_vin else data[vector]
        freq = data["frequency"]
        return freq, value

    measured = {}
    for port in PORTS_G:
        run = "y_" + RUN_OF[port]
        measured["G", port] = load(run, "i(vg)", port == "in")
        measured["O", port] = load(run, "i(vvout)", port == "in")
    freq, value = measured["O", "out"]
    measured["O", "out"] = freq, value + board_admittance(freq)
    for port in ("in", "g", "out", "e"):
        measured["X", port] = load("x_" + RUN_OF[port], "v(vx)", port == "in")
    for port in ("in", "g", "out", "x", "fb"):
        measured["E", port] = load("e_" + RUN_OF[port], "v(xboard.xdut.eao)", port == "in")
    measured["F", "out"] = load("f_vout", "v(fb)")
    measured["low", "fb"] = load("low_e_fb", "v(xboard.xdut.eao)")
    measured["xl", "x"] = load("y_vx", "v(xboard.xdut.xdriver.vxl)")
    return measured


def at(entry, f):
    freq, value = entry
    index = int(np.argmin(np.abs(np.log(freq / f))))
    if abs(freq[index] / f - 1) > 1e-3:
        raise ValueError(f"no point at {f} Hz")
    return complex(value[index])


def op_values(folder, stem):
    names = ["v(vin)", "v(vout)", "v(xboard.xdut.g)", "v(vx)", "v(xboard.xdut.eao)", "v(fb)", "v(xboard.ib)"]
    data = measure.read_wrdata(folder / f"{stem}_op.txt", names)
    keys = ["vin", "vout", "g", "vx", "eao", "fb", "ib"]
    return {key: float(data[name][0]) for key, name in zip(keys, names)}


def calibrate(folder, high, low, load, env):
    ut = thermal_voltage(float(env["SIGNOFF_TEMP"]))
    vref = float(env["SIGNOFF_VREF"])
    ibias = float(env["SIGNOFF_IBIAS"])
    n = 1.3  # slope factor of every law; the remainders take what it misses at 20 mA
    rdiv = 400e3  # four rppd units; its error also lands in the remainders
    i_floor = 1e-7  # one IBP unit in the feedforward amplifier
    w1 = 2 * math.pi * F1
    measured = responses(folder)
    op = op_values(folder, "characterise")
    low_op = op_values(folder, "characterise_low")
    dev = {key: abs(value) for key, value in high.items()}
    p = {"vin0": op["vin"], "vout0": op["vout"], "g0": op["g"], "vx0": op["vx"],
         "eao0": op["eao"], "fb0": op["fb"], "n": n, "rdiv": rdiv, "i_floor": i_floor, "f1": F1}

    # pass device from its own port admittances
    gm_p = -at(measured["O", "g"], F0).real
    gds_p = -at(measured["O", "out"], F0).real - 1 / rdiv
    sigma = gds_p / gm_p
    ip0 = load + op["vout"] / rdiv
    vsd0 = op["vin"] - op["vout"]
    triode = math.tanh(vsd0 / (2 * ut))
    p["is_p"], p["vt_p"] = ekv_fit(op["vin"] - op["g"] + sigma * vsd0, ip0 / triode, gm_p / triode, n, ut)
    p["sigma"], p["ip0"] = sigma, ip0

    # replica and Ix sink
    ix0 = dev["mr_ids"]
    vsg_eff = op["vin"] - op["vx"] + sigma * vsd0
    p["n_replica"] = ekv(vsg_eff, p["is_p"], p["vt_p"], n, ut) / ix0
    gm_r = derivative(lambda v: ekv(v, p["is_p"], p["vt_p"], n, ut), vsg_eff) / p["n_replica"]
    gm_sink = -at(measured["X", "e"], F0).real * gm_r
    p["is_x"], p["vt_x"] = ekv_fit(op["eao"], ix0 - i_floor, gm_sink, n, ut)
    h0 = at(measured["X", "e"], F0)
    h100 = at(measured["X", "e"], 100.0)
    p["tau_e"] = (h0 / h100 - 1).imag / (2 * math.pi * 100.0)
    vxl = at(measured["xl", "x"], 100.0)
    p["tau_xl"] = (1 / vxl - 1).imag / (2 * math.pi * 100.0)

    # gate driver
    p["is_md"], p["vt_md"] = ekv_fit(op["vin"] - op["g"], dev["md_ids"], dev["md_gm"], n, ut)
    p["is_mj"], p["vt_mj"] = ekv_fit(op["vin"] - op["vx"], dev["mj_ids"], dev["mj_gm"], n, ut)
    p["is_mi"], p["vt_mi"] = ekv_fit(op["vin"] - op["vx"], dev["mi_ids"], dev["mi_gm"], n, ut)
    p["is_n1"], p["vt_n1"] = ekv_fit(op["eao"], dev["mn1_ids"], dev["mn1_gm"], n, ut)
    mirror_out = dev["mo_ids"]
    p["mirror"] = mirror_out / dev["mi_ids"]
    p["i_pull"] = mirror_out + dev["mn1_ids"] - dev["md_ids"] - dev["mj_ids"]

    # error amplifier and divider
    p["beta"] = op["fb"] / op["vout"]
    for name, entry, point in (("high", measured["E", "fb"], op), ("low", measured["low", "fb"], low_op)):
        freq, value = entry
        p[f"a0_{name}"] = -at(entry, F0).real
        p[f"fp_{name}"] = corner_frequency(freq[freq >= F0], value[freq >= F0])
        p[f"eao0_{name}"] = point["eao"]
        p[f"vd0_{name}"] = vref - point["fb"]

    # supply current outside the modelled branches
    p["rbias"] = op["ib"] / ibias
    for name, values, point, current in (("high", high, op, load), ("low", low, low_op, LOW_LOAD)):
        values = {key: abs(value) for key, value in values.items()}
        branches = (current + point["vout"] / rdiv + values["mn1_ids"] + values["mi_ids"]
                    + values["mo_ids"])
        p[f"iq_{name}"] = max(values["supply_current"] - ibias - branches, 0.0)

    # remainders at F0 and F1
    law = law_response(p, op, ut)
    for port in PORTS_G:
        for node, prefix in (("G", "g"), ("O", "o")):
            rem = [at(measured[node, port], f) - law[node, port](f) for f in (F0, F1)]
            p[f"g{prefix}_{port}"], p[f"c{prefix}_{port}"], p[f"k{prefix}_{port}"] = \
                admittance_fit(rem[0], rem[1], w1)
    for port in ("in", "g", "out", "e"):
        rem = [at(measured["X", port], f) - law["X", port](f) for f in (F0, F1)]
        p[f"hx_{port}"], p[f"kax_{port}"], p[f"kbx_{port}"] = transfer_fit(*rem)
    for port in ("in", "g", "out", "x", "fb"):
        rem = [at(measured["E", port], f) - law["E", port](f) for f in (F0, F1)]
        p[f"he_{port}"], p[f"kae_{port}"], p[f"kbe_{port}"] = transfer_fit(*rem)
    rem = [at(measured["F", "out"], f) - p["beta"] for f in (F0, F1)]
    _, p["kaf"], p["kbf"] = transfer_fit(*rem)
    return p


def law_response(p, op, ut):
    """Small-signal response of the model's laws alone at the operating point."""
    n, sigma = p["n"], p["sigma"]
    gm = {}
    for name, v0 in (("md", op["vin"] - op["g"]), ("mj", op["vin"] - op["vx"]),
                     ("mi", op["vin"] - op["vx"]), ("n1", op["eao"])):
        gm[name] = derivative(lambda v: ekv(v, p[f"is_{name}"], p[f"vt_{name}"], n, ut), v0)

    def pass_current(vin, g, vout):
        vsd = vin - vout
        return ekv(vin - g + sigma * vsd, p["is_p"], p["vt_p"], n, ut) * math.tanh(vsd / (2 * ut))

    def vx_law(vin, vout, eaol):
        ix = ekv(eaol, p["is_x"], p["vt_x"], n, ut) + p["i_floor"]
        return vin - ekv_inverse(p["n_replica"] * ix, p["is_p"], p["vt_p"], n, ut) + sigma * (vin - vout)

    vin, g, vout, eao = op["vin"], op["g"], op["vout"], op["eao"]
    o_in = derivative(lambda v: pass_current(v, g, vout), vin)
    o_g = derivative(lambda v: pass_current(vin, v, vout), g)
    o_out = derivative(lambda v: pass_current(vin, g, v), vout) - 1 / p["rdiv"]
    x_in = derivative(lambda v: vx_law(v, vout, eao), vin)
    x_out = derivative(lambda v: vx_law(vin, v, eao), vout)
    x_e = derivative(lambda v: vx_law(vin, vout, v), eao)
    mirror = p["mirror"]

    def s(f):
        return 2j * math.pi * f

    return {
        ("G", "in"): lambda f: gm["md"] + gm["mj"] / (1 + s(f) * p["tau_xl"]) - mirror * gm["mi"],
        ("G", "g"): lambda f: -gm["md"],
        ("G", "out"): lambda f: 0,
        ("G", "x"): lambda f: -gm["mj"] / (1 + s(f) * p["tau_xl"]) + mirror * gm["mi"],
        ("G", "e"): lambda f: -gm["n1"],
        ("O", "in"): lambda f: o_in,
        ("O", "g"): lambda f: o_g,
        ("O", "out"): lambda f: o_out,
        ("O", "x"): lambda f: 0,
        ("O", "e"): lambda f: 0,
        ("X", "in"): lambda f: x_in,
        ("X", "g"): lambda f: 0,
        ("X", "out"): lambda f: x_out,
        ("X", "e"): lambda f: x_e / (1 + s(f) * p["tau_e"]),
        ("E", "in"): lambda f: 0,
        ("E", "g"): lambda f: 0,
        ("E", "out"): lambda f: 0,
        ("E", "x"): lambda f: 0,
        ("E", "fb"): lambda f: -p["a0_high"] / (1 + s(f) / (2 * math.pi * p["fp_high"])),
    }


# MODEL RUN

MODEL_BOARD = """.include {root}/benches/board.inc
.param vdd={vdd} vref={vref} ibias={ibias}
.temp {temp}

.subckt bodvane_ldo VIN VOUT GND VREF IBIAS RANGE
nldo VIN VOUT GND VREF IBIAS RANGE bodvane_model
.ends bodvane_ldo
.model bodvane_model bodvane_ldo
{card}

vsupply supply 0 dc {{vdd}} ac 1
vref refsrc 0 {{vref}}
vrange rangesrc 0 {range_level}
xboard supply vin vout refsrc rangesrc bodvane_board
iload vout 0 {load}
.nodeset v(vin)={vin0} v(vout)={vout0}
"""

REJECTION_CONTROL = """
.control
set num_threads=1
op
if abs(v(vout)-1.2) gt 0.1
  echo "Error: VOUT outside regulation at the operating point"
  quit 1
end
let vout_dc = v(vout)
echo "model_vout = $&vout_dc"
ac lin 1 1meg 1meg
let rej = db(v(vin)/v(vout))
echo "model_rej_1m_db = $&rej"
quit 0
.endc
.end
"""


def model_board(card, vdd, vref, ibias, temp, range_level, load, vin0, vout0):
    """The model on the benches' board fixture, with its operating-point guess."""
    return MODEL_BOARD.format(root=ROOT, vdd=vdd, vref=vref, ibias=ibias, temp=temp, card=card,
                              range_level=range_level, load=load, vin0=vin0, vout0=vout0)


def model_card(parameters):
    return "\n".join(f"+ {key}={value:.10g}" for key, value in sorted(parameters.items()))


def run_model(folder, parameters, env):
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)
    osdi = model_folder / "bodvane_ldo.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "bodvane_ldo.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise RuntimeError("openvaf failed:\n" + result.stdout + result.stderr)
    (model_folder / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    board = model_board(model_card(parameters), env["SIGNOFF_VDD"], env["SIGNOFF_VREF"],
                        env["SIGNOFF_IBIAS"], env["SIGNOFF_TEMP"], 1.2, FULL_LOAD,
                        parameters["vin0"], parameters["vout0"])
    deck = f"Bodvane model, supply rejection at {FULL_LOAD} A\n{board}{REJECTION_CONTROL}"
    (model_folder / "rejection.sp").write_text(deck)
    return run_ngspice(model_folder, "rejection.sp")


def main():
    env = os.environ
    folder = Path(env["SIGNOFF_DIR"])
    pdk = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(pdk.read_text())
    os.environ["PDK"] = "ihp-sg13g2"

    # BLOCK SIMULATIONS
    block_runs = [name for name in RUNS if name != "low_e_fb"]
    high = characterise(folder, "characterise.sp", FULL_LOAD, 1.2, block_runs)
    low = characterise(folder, "characterise_low.sp", LOW_LOAD, 0.0, ["low_e_fb"])
    reference = measure.read_wrdata(folder / "reference.txt", ["frequency", "v(vin)", "v(vout)"])
    rejection = measure.rejection_db(reference["v(vin)"], reference["v(vout)"])
    transistor_rej = measure.value_at(reference["frequency"], rejection, F1)

    # PARAMETERS
    parameters = calibrate(folder, high, low, FULL_LOAD, env)
    (folder / "bodvane_ldo.params").write_text(model_card(parameters) + "\n")

    # MODEL
    figures = run_model(folder, parameters, env)
    model_rej = figures["model_rej_1m_db"]
    print(f"transistor_rej_1m_db = {transistor_rej:.4f}")
    print(f"rej_1m_model_db = {model_rej:.4f}")
    print(f"rej_1m_error_db = {abs(model_rej - transistor_rej):.4f}")
    print(f"model_vout_error_pct = {100 * abs(figures['model_vout'] - 1.2) / 1.2:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
