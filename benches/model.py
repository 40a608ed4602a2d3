#!/usr/bin/env python3
"""Real-number model against the transistors: parameters from block runs, then the model in Icarus."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import tc  # noqa: E402

ROOT = pathlib.Path.cwd()
TEMPS = [-40 + 15 * i for i in range(12)]
CODES = 64
DELTA = 1e-3
LINE_STEP = 0.1
SERVO_LIMIT = 20e-3
PATH_END = 167


def core_tables(workdir, cells):
    """vbal, core gain and X at balance at each grid temperature, from the core with VREF forced."""
    runs = []
    for index, temp in enumerate(TEMPS):
        runs += [f"option temp={temp}", "dc vvref 1.1 1.3 1m",
                 f"wrdata {workdir / f'core_{index}.txt'} v(x) v(y)"]
    tc.run("core", tc.deck("benches/model_core.sp", cells).replace("$CORE_RUNS", "\n".join(runs)))
    return [measure.core_balance(measure.read_table((workdir / f"core_{index}.txt").read_text(), 4), DELTA)
            for index in range(len(TEMPS))]


def opamp_tables(workdir, cells, core):
    """X - Y of the closed loop at every code and grid temperature, with the half step off and on,
    and its change with the supply at 27 C."""
    vdd = float(os.environ["SIGNOFF_VDD"])

    def simulate(name, temp, vbal, xbal, runs):
        # one ngspice run a temperature: a sweep that followed another temperature's stopped at the
        # bias npn where a fresh one ran through
        control = [f"option temp={temp}", f"alter vvref dc={vbal}", f"alter vcm dc={xbal}", *runs]
        tc.run(name, tc.deck("benches/model_opamp.sp", cells).replace("$OPAMP_RUNS", "\n".join(control)))

    for index, (temp, (vbal, _, xbal)) in enumerate(zip(TEMPS, core)):
        simulate(f"opamp_{index}", temp, vbal, xbal, [
            f"dc vpath 0 {PATH_END} 1", f"wrdata {workdir / f'opamp_{index}.txt'} v(diff) v(code) v(cal)"])
    vbal27 = measure.interpolate(TEMPS, [row[0] for row in core], 27)
    xbal27 = measure.interpolate(TEMPS, [row[2] for row in core], 27)
    simulate("line", 27, vbal27, xbal27, [
        f"dc vavdd {vdd - LINE_STEP} {vdd + LINE_STEP} {LINE_STEP}", f"wrdata {workdir / 'line.txt'} v(diff)"])

    tables = {"loop": [], "cal": []}
    for index in range(len(TEMPS)):
        rows = measure.read_table((workdir / f"opamp_{index}.txt").read_text(), 6)
        loop, cal = measure.path_offsets(rows, vdd, SERVO_LIMIT)
        tables["loop"].append(loop)
        tables["cal"].append(cal)
    line = [-row[1] for row in measure.read_table((workdir / "line.txt").read_text(), 2)]
    if len(line) != 3 or any(abs(value) > SERVO_LIMIT for value in line):
        raise measure.MeasureError("line.txt holds no three held supply steps")
    return tables, (line[2] - line[0]) / (2 * LINE_STEP)


def write_params(path, core, tables, offset_per_volt):
    gain27 = measure.interpolate(TEMPS, [row[1] for row in core], 27)
    lines = [f"# written by benches/model.py at the {os.environ['SIGNOFF_CORNER']} corner"]
    for index, (temp, (vbal, gain, _)) in enumerate(zip(TEMPS, core)):
        lines += [f"temp {index} {temp}", f"vbal {index} {vbal:.9e}", f"core_gain {index} {gain:.9e}"]
    for mode, key in (("loop", "loop_offset"), ("cal", "cal_offset")):
        for index, offsets in enumerate(tables[mode]):
            lines += [f"{key} {index * CODES + code} {value:.9e}" for code, value in enumerate(offsets)]
    lines += [f"line 0 {gain27 * offset_per_volt:.9e}", f"avdd 0 {os.environ['SIGNOFF_VDD']}"]
    path.write_text("\n".join(lines) + "\n")


def run_model(workdir):
    binary = workdir / "bgr_model_tb.vvp"
    sources = [ROOT / "model/bgr_model.sv", ROOT / "rtl/bgr_cal.sv", ROOT / "model/bgr_model_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True, timeout=300)
    result = subprocess.run(["vvp", "-n", str(binary), f"+avdd={os.environ['SIGNOFF_VDD']}"], cwd=workdir,
                            capture_output=True, text=True, timeout=1800)
    (workdir / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise measure.MeasureError("the model run failed, see model.log")
    return measure.read_model_log(result.stdout)


def main():
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    cells = tc.stdcells(workdir)

    core = core_tables(workdir, cells)
    tables, offset_per_volt = opamp_tables(workdir, cells, core)
    write_params(workdir / "model_params.txt", core, tables, offset_per_volt)

    (code, ready_us), model_sweep, searches = run_model(workdir)
    temps, volts = tc.held_sweep(workdir, cells, code)
    error = measure.largest_difference(model_sweep, list(zip(temps, volts)))
    residual = max(abs(row[3]) for row in searches)
    loop27 = [measure.interpolate(TEMPS, [table[end] for table in tables["loop"]], 27) for end in (0, CODES - 1)]

    print(f"code = {code}")
    print(f"ready_after_rel_us = {ready_us:.3f}")
    print(f"vbal_v = {measure.interpolate(TEMPS, [row[0] for row in core], 27):.6f}")
    print(f"core_gain = {measure.interpolate(TEMPS, [row[1] for row in core], 27):.4f}")
    print(f"lsb_mean_mv = {1e3 * (loop27[0] - loop27[1]) / 63:.4f}")
    print(f"offsets = {len(searches)}")
    print(f"vref_error_mv = {1e3 * error:.4f}")
    print(f"residual_max_mv = {1e3 * residual:.4f}")
    for (temp, model_volt), volt in zip(sorted(model_sweep), volts):
        print(f"# {temp:6.1f} C  model {model_volt:.6f} V  transistors {volt:.6f} V")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
