"""Draw the plots of the datasheet into doc/ from signoff run folders.

Usage: make plots, or python3 doc/plots.py from the project's root after make logic.

The short runs are made here when their folders are missing, one at a time:

    signoff sim signoff/bgr.toml tc --corner CORNER --samples 0 -j 1 --out build/plots/tc_CORNER
    signoff sim signoff/bgr.toml psrr stb --corner tt,ss_cold,ff_hot --samples 0 -j 1 --out build/plots/loop
    signoff sim signoff/bgr.toml powerup --corner tt --samples 0 -j 1 --out build/plots/powerup

The histograms read build/longruns/mismatch64/spec/values.csv, which make mismatch64 writes.
Delete build/plots to simulate again.
"""

import csv
import os
import pathlib
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RUNS = ROOT / "build" / "plots"
MISMATCH = ROOT / "build" / "longruns" / "mismatch64" / "spec" / "values.csv"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
METADATA = {"Software": "doc/plots.py"}


def signoff_sim(folder, *arguments):
    out = RUNS / folder
    if (out / "spec").is_dir():
        return out
    command = ["signoff", "sim", "signoff/bgr.toml", *arguments, "--samples", "0", "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)
    return out


def ngspice_again(out, bench, point, name, lines):
    """Copy one run folder, add lines at the end of its control block and simulate the copy."""
    source = out / "spec" / bench / point
    copy = out / "again" / f"{bench}_{point}"
    if (copy / name).is_file():
        return copy / name
    shutil.rmtree(copy, ignore_errors=True)
    shutil.copytree(source, copy, symlinks=True)
    deck = (copy / "run.sp").read_text()
    if deck.count("\n.endc") != 1:
        raise SystemExit(f"{source}/run.sp: expected one control block")
    deck = deck.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")
    (copy / "run.sp").write_text(deck)

    # signoff's .spiceinit holds num_threads=1, where the kit's would start two threads a run
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(out / "spice"), PDK="ihp-sg13g2")
    print(f"ngspice -b run.sp in {copy.relative_to(ROOT)}", flush=True)
    with open(copy / "run.log", "w") as log:
        subprocess.run(["ngspice", "-b", "run.sp"], cwd=copy, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = (copy / "run.log").read_text(errors="replace")
    if re.search(r"Timestep too small|simulation\(s\) aborted|^Error", text, re.M) or not (copy / name).is_file():
        raise SystemExit(f"{copy}/run.log: the copy did not run through")
    return copy / name


def columns(path):
    rows = [line.split() for line in path.read_text().splitlines()]
    header, rows = rows[0], [[float(field) for field in row] for row in rows[1:] if row]
    return {name: [row[i] for row in rows] for i, name in enumerate(header)}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(DOC / name, dpi=100, metadata=METADATA)
    plt.close(figure)
    print(f"wrote doc/{name}")


def tc_plot():
    figure, axes = plt.subplots(figsize=(5, 3.5))
    for corner in CORNERS:
        out = signoff_sim(f"tc_{corner}", "tc", "--corner", corner)
        folder = out / "spec" / "tc" / corner
        up = measure.read_sweep((folder / "sweep_up.txt").read_text())
        down = measure.read_sweep((folder / "sweep_down.txt").read_text())
        temps, volts = measure.merge_sweeps(up, down)
        code = measure.code_from_log((folder / "command.log").read_text())
        tc = measure.box_tc_ppm(temps, volts)
        axes.plot(temps, volts, "o-", markersize=3, color=COLOURS[corner],
                  label=f"{corner}, code {code}, {tc:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VREF (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "tc_plot.png")


def powerup_plot():
    out = signoff_sim("powerup", "powerup", "--corner", "tt")
    wave = ngspice_again(out, "powerup", "tt", "wave.txt", [
        "set wr_singlescale", "set wr_vecnames",
        "wrdata wave.txt v(avdd) v(dvdd) v(vref) v(rel) v(cal) v(ready)"])
    data = columns(wave)
    time = [t * 1e6 for t in data["time"]]
    figure, (supplies, zoom, logic) = plt.subplots(3, 1, sharex=True, figsize=(5, 5),
                                                   gridspec_kw={"height_ratios": [3, 2, 2]})
    for name, label in (("v(avdd)", "AVDD"), ("v(dvdd)", "DVDD"), ("v(vref)", "VREF")):
        supplies.plot(time, data[name], label=label, linewidth=1)
    supplies.set_ylabel("V")
    supplies.grid(alpha=0.3)
    supplies.legend(fontsize=8, loc="center right")

    final = data["v(vref)"][-1]
    zoom.plot(time, [1e3 * (v - final) for v in data["v(vref)"]], color="tab:green", linewidth=1)
    zoom.set_ylim(-30, 30)
    zoom.set_ylabel(f"VREF - {final:.4f} V\n(mV)", fontsize=9)
    zoom.grid(alpha=0.3)

    # logic levels stacked apart so that the edges can be read
    for offset, (name, label) in enumerate((("v(rel)", "REL"), ("v(cal)", "CAL"), ("v(ready)", "READY"))):
        logic.plot(time, [v + 1.5 * (2 - offset) for v in data[name]], linewidth=1)
        logic.text(time[-1], 1.5 * (2 - offset) + 0.6, label, fontsize=8, ha="right")
    logic.set_yticks([])
    logic.set_xlabel("time (us)")
    logic.grid(alpha=0.3)
    save(figure, "powerup_plot.png")


def loop_plots():
    out = signoff_sim("loop", "psrr", "stb", "--corner", ",".join(CORNERS))

    figure, axes = plt.subplots(figsize=(5, 3.5))
    for corner in CORNERS:
        data = columns(ngspice_again(out, "psrr", corner, "psrr.txt", [
            "set wr_singlescale", "set wr_vecnames", "wrdata psrr.txt rejection"]))
        axes.semilogx(data["frequency"], data["rejection"], color=COLOURS[corner], label=corner, linewidth=1)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR, AVDD to VREF (dB)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, "psrr_plot.png")

    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(5, 4))
    for corner in CORNERS:
        data = columns(ngspice_again(out, "stb", corner, "stb.txt", [
            "set wr_singlescale", "set wr_vecnames", "wrdata stb.txt gain_db phase_deg"]))
        gain.semilogx(data["frequency"], data["gain_db"], color=COLOURS[corner], label=corner, linewidth=1)
        phase.semilogx(data["frequency"], data["phase_deg"], color=COLOURS[corner], linewidth=1)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    save(figure, "stb_plot.png")


def mismatch_plots():
    if not MISMATCH.is_file():
        raise SystemExit(f"{MISMATCH.relative_to(ROOT)} is missing: run make mismatch64 first")
    values = {}
    with open(MISMATCH, newline="") as stream:
        for row in csv.DictReader(stream):
            if "sample" in row["where"]:
                values.setdefault(row["row"], []).append(float(row["value"]))

    for row, name, label in (("vref_initial", "vref_histogram.png", "VREF after calibration (V)"),
                             ("offset_residual", "residual_histogram.png", "residual offset, magnitude (mV)")):
        numbers = values[row]
        figure, axes = plt.subplots(figsize=(5, 3.5))
        axes.hist(numbers, bins=16, color="tab:blue", edgecolor="white")
        axes.set_xlabel(label)
        axes.set_ylabel("samples")
        axes.set_title(f"{len(numbers)} mismatch samples, tt, 27 C", fontsize=9)
        axes.grid(alpha=0.3)
        save(figure, name)


def main():
    os.chdir(ROOT)
    RUNS.mkdir(parents=True, exist_ok=True)
    tc_plot()
    loop_plots()
    powerup_plot()
    mismatch_plots()


if __name__ == "__main__":
    main()
