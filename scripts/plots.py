#!/usr/bin/env python3
import csv
import io
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWEEPS = ROOT / "build/transistor_sweeps"
DOC = ROOT / "doc"

# Appended, not prepended, so that the system numpy wins over the copy pip puts beside matplotlib.
sys.path.append(str(ROOT / "build/pylib"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

SOURCE = "schematic and extracted layout, typical corner"
SIZE = (6.4, 4.0)
DPI = 100
PM_LIMIT = 45
RANGE_STYLE = {"high": "-", "low": "--"}


def rows(name):
    with open(SWEEPS / name, newline="") as handle:
        return list(csv.DictReader(handle))


def load_text(amps):
    return f"{amps * 1e3:g} mA" if amps >= 1e-3 else f"{amps * 1e6:g} uA"


def figure(title, panels=1, heights=None):
    fig, axes = plt.subplots(panels, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": heights} if heights else None)
    fig.suptitle(f"{title}\n{SOURCE}", fontsize=10)
    return fig, [row[0] for row in axes]


def failures(fig, records):
    failed = [r for r in records if r["status"] != "ok"]
    if failed:
        text = "; ".join(f"{r['range']} {load_text(float(r['load_a']))} failed" for r in failed)
        fig.text(0.01, 0.01, text, fontsize=7, color="firebrick")


def save(fig, name):
    for ax in fig.axes:
        ax.grid(True, which="major", alpha=0.3)
        ax.tick_params(labelsize=8)
    fig.tight_layout()
    path = DOC / name

    # Reduced to a 128-colour palette to keep every picture under 60 kB.
    buffer = io.BytesIO()
    fig.savefig(buffer, dpi=DPI, format="png")
    plt.close(fig)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    print(f"{path.relative_to(ROOT)}: {path.stat().st_size} bytes")


# REJECTION

def rejection(points):
    curves = {}
    for row in rows("rejection.csv"):
        key = (row["range"], float(row["load_ma"]))
        curves.setdefault(key, ([], []))
        curves[key][0].append(float(row["freq_hz"]))
        curves[key][1].append(float(row["rejection_db"]))
    fig, (ax,) = figure("Supply rejection, VIN 1.45 V")
    for (band, load), (freq, values) in curves.items():
        ax.semilogx(freq, values, RANGE_STYLE[band], linewidth=1.2,
                    label=f"{band} range, {load_text(load * 1e-3)}")
    ax.axvspan(10e3, 1e6, color="0.9", zorder=0)
    ax.set_xlabel("Frequency (Hz)", fontsize=9)
    ax.set_ylabel("Rejection (dB)", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    failures(fig, [r for r in points if r["sweep"] == "rejection"])
    save(fig, "plot_rejection.png")


# PHASE MARGIN

def phase_margin(points):
    fig, (ax,) = figure("Main loop phase margin against load, VIN 1.55 V")
    records = [r for r in points if r["sweep"] == "phase_margin"]
    for band in ("high", "low"):
        good = [r for r in records if r["range"] == band and r["status"] == "ok"]
        ax.semilogx([float(r["load_a"]) * 1e3 for r in good], [float(r["value"]) for r in good],
                    RANGE_STYLE[band], marker="o", markersize=4, label=f"{band} range")
    ax.axhline(PM_LIMIT, color="firebrick", linewidth=0.8, linestyle=":", label=f"{PM_LIMIT} deg")
    ax.set_xlabel("Load (mA)", fontsize=9)
    ax.set_ylabel("Phase margin (deg)", fontsize=9)
    ax.set_ylim(0, 90)
    ax.legend(fontsize=8)
    failures(fig, records)
    save(fig, "plot_phase_margin.png")


# STEPS

def step(points, name, title, drive, drive_label, scale):
    data = rows(f"{name}.csv")
    if not data:
        reason = next(r["reason"] for r in points if r["sweep"] == name)
        fig, (ax,) = figure(title)
        ax.text(0.5, 0.5, f"failed: {reason}", ha="center", va="center", wrap=True, fontsize=8,
                transform=ax.transAxes)
        save(fig, f"plot_{name}.png")
        return
    time_us = [float(row["time_s"]) * 1e6 for row in data]
    fig, (top, bottom) = figure(title, panels=2, heights=[1, 2])
    top.plot(time_us, [float(row[drive]) * scale for row in data], color="0.3", linewidth=1)
    top.set_ylabel(drive_label, fontsize=9)
    bottom.plot(time_us, [float(row["vout_v"]) * 1e3 for row in data], linewidth=1)
    bottom.set_ylabel("VOUT (mV)", fontsize=9)
    bottom.set_xlabel("Time (us)", fontsize=9)
    bottom.ticklabel_format(axis="y", useOffset=False)
    save(fig, f"plot_{name}.png")


# TEMPERATURE

def temperature(points):
    fig, (ax,) = figure("VOUT error against temperature, VIN 1.55 V")
    records = [r for r in points if r["sweep"] == "temperature"]
    for band, load in dict.fromkeys((r["range"], r["load_a"]) for r in records):
        good = [r for r in records if (r["range"], r["load_a"]) == (band, load) and r["status"] == "ok"]
        ax.plot([float(r["temp_c"]) for r in good], [float(r["value"]) for r in good],
                RANGE_STYLE[band], marker="o", markersize=4,
                label=f"{band} range, {load_text(float(load))}")
    ax.axhline(0, color="0.5", linewidth=0.8)
    ax.set_xlabel("Temperature (C)", fontsize=9)
    ax.set_ylabel("VOUT - 1.2 V (mV)", fontsize=9)
    ax.legend(fontsize=8)
    failures(fig, records)
    save(fig, "plot_temperature.png")


def main():
    points = rows("points.csv")
    rejection(points)
    phase_margin(points)
    step(points, "load_step", "Load step 2 to 20 mA, 1 us edges, VIN 1.55 V", "load_a", "Load (mA)", 1e3)
    step(points, "line_step", "Line step 1.45 to 1.65 V, 1 us edges, 20 mA", "vin_v", "VIN (V)", 1)
    temperature(points)


if __name__ == "__main__":
    main()
