#!/usr/bin/env python3
"""Logic bench and reset test of bgr_cal in Icarus, the reset test on the RTL and on yosys's netlist."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path.cwd()
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
RTL = ROOT / "rtl" / "bgr_cal.sv"
MODEL = ROOT / "model" / "bgr_model.sv"
BENCH = ROOT / "tests" / "logic" / "bgr_cal_tb.sv"
RESET_BENCH = ROOT / "tests" / "logic" / "bgr_cal_reset_tb.sv"
TIMEOUT = 600


class LogicError(ValueError):
    pass


def figure(text, name):
    """The count printed once as 'name = N' in a simulation log."""
    found = []
    for line in text.splitlines():
        if re.match(rf"\s*{name}\s*=", line):
            match = re.fullmatch(rf"\s*{name} = (\d+)\s*", line)
            if not match:
                raise LogicError(f"garbled line {line.strip()!r}")
            found.append(int(match.group(1)))
    if len(found) != 1:
        raise LogicError(f"{len(found)} lines of {name}, expected one")
    return found[0]


def read_logic(text):
    """Failures and cases of the logic bench."""
    failures = figure(text, "failures")
    cases = figure(text, "cases")
    if cases == 0:
        raise LogicError("the logic bench ran no case")
    return failures, cases


def read_reset(text):
    """Unknown outputs of the reset test, which must have finished every trial."""
    trials = figure(text, "trials")
    completed = figure(text, "completed")
    unknown = figure(text, "unknown_outputs")
    if trials == 0 or completed != trials:
        raise LogicError(f"{completed} of {trials} reset trials reached READY after their last release")
    return unknown


def run(command, workdir, log):
    try:
        result = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{command[0]} ran past {TIMEOUT} s, see {log}") from error
    text = result.stdout + result.stderr
    (workdir / log).write_text(text)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return text


def simulate(name, sources, top, workdir, defines=()):
    binary = workdir / name
    run(["iverilog", "-g2012", "-s", top, *defines, "-o", str(binary), *map(str, sources)], workdir,
        f"{name}.compile.log")
    return run(["vvp", "-n", str(binary)], workdir, f"{name}.log")


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_")
    workdir = pathlib.Path(folder).resolve()
    params = pathlib.Path(os.environ.get("MODEL_PARAMS", PARAMS)).resolve()
    if not params.is_file():
        raise LogicError(f"no model parameters at {params}")

    text = simulate("logic_tb", [MODEL, RTL, BENCH], "bgr_cal_tb", workdir,
                    [f'-Pbgr_cal_tb.PARAMS="{params}"'])
    failures, cases = read_logic(text)

    unknown_rtl = read_reset(simulate("reset_rtl", [RTL, RESET_BENCH], "bgr_cal_reset_tb", workdir))

    netlist = workdir / "bgr_cal_gates.v"
    run(["yosys", "-q", "-p", f"read_slang {RTL}; synth -top bgr_cal; write_verilog -noattr {netlist}"],
        workdir, "synth.log")
    simcells = run(["yosys-config", "--datdir"], workdir, "datdir.log").strip() + "/simcells.v"
    unknown_gates = read_reset(simulate("reset_gates", [netlist, simcells, RESET_BENCH], "bgr_cal_reset_tb",
                                        workdir))

    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"unknown_outputs_rtl = {unknown_rtl}")
    print(f"unknown_outputs_gates = {unknown_gates}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
