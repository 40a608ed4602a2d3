#!/usr/bin/env python3
"""Box TC of VREF: a powerup at 27 C gives the code, a sweep holds it over temperature."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path.cwd()
STDCELLS = ("sg13g2_buf_1", "sg13g2_inv_1")
OPTRAN = "optran 0 1 1 10n 30u 20u"


def stdcells(workdir):
    """The kit cells that the benches use, copied out of the kit's netlist into the run folder."""
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    source = kit / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = source.read_text()
    blocks = []
    for name in STDCELLS:
        match = re.search(rf"^\.subckt {name}\b.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise measure.MeasureError(f"{name} not found in {source}")
        blocks.append(match.group(0))
    path = workdir / "stdcells.spice"
    path.write_text("\n".join(blocks) + "\n")
    return path


def expand(text):
    """$ROOT set, and the project's own includes that name it typed in, since ngspice alone knows no $ROOT."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
        included = (ROOT / match.group(1)).read_text() if match else ""
        if "$ROOT" in included:
            lines.append(expand(included))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines)


def deck(source, cells, temp=None):
    """The bench deck with the corner's header and cells in place of its title line."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    if temp is not None:
        header = [line for line in header if not line.lower().startswith(".temp")]
        header.append(f".temp {temp}")
    body = expand((ROOT / source).read_text()).splitlines()
    lines = [body[0], *header, f".include {os.environ['SIGNOFF_NETLIST']}", f".include {cells}", *body[1:]]
    return "\n".join(lines) + "\n"


def run(name, text):
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    path = workdir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE):
        raise measure.MeasureError(f"{name} run failed, see {name}.log")
    return log


def held_sweep(workdir, cells, code):
    """VREF over -40 to 125 C with the trim code held, swept up and down from 20 C."""
    up = workdir / "sweep_up.txt"
    down = workdir / "sweep_down.txt"
    text = deck("benches/tc_sweep.sp", cells).replace("vcode code 0 32", f"vcode code 0 {code}")
    text = text.replace("$SWEEP_UP", str(up)).replace("$SWEEP_DOWN", str(down))
    try:
        run("sweep", text)
    except measure.MeasureError as first:
        # One more try with ngspice's gmin and source stepping set by optran, which found the operating
        # point of a sample where the default stepping failed (doc/design_notes.rst).
        print(f"tc: {first}; the sweep is run again with {OPTRAN}", file=sys.stderr)
        run("sweep_optran", text.replace("\n.control\n", "\n.control\n" + OPTRAN + "\n", 1))
    return measure.merge_sweeps(measure.read_sweep(up.read_text()), measure.read_sweep(down.read_text()))


def main():
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    cells = stdcells(workdir)

    # code from a powerup at 27 C
    powerup = run("powerup27", deck("benches/powerup.sp", cells, temp=27))
    code = measure.code_from_log(powerup)

    temps, volts = held_sweep(workdir, cells, code)

    print(f"code = {code}")
    print(f"tc_ppm = {measure.box_tc_ppm(temps, volts):.4f}")
    print(f"vref_min_v = {min(volts):.6f}")
    print(f"vref_max_v = {max(volts):.6f}")
    for temp, volt in zip(temps, volts):
        print(f"vref_at_{temp:+.0f}c = {volt:.6f}".replace("+", "p").replace("-", "m"))


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tc: {error}", file=sys.stderr)
        sys.exit(1)
