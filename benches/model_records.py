#!/usr/bin/env python3
"""Every code and a dense sweep of offsets through the model, from the parameters of a model bench run."""

import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main(folder, avdd, span, step):
    workdir = pathlib.Path(folder).resolve()
    if not (workdir / "model_params.txt").is_file():
        raise measure.MeasureError(f"no model_params.txt in {workdir}")
    binary = workdir / "records.vvp"
    sources = [ROOT / "model/bgr_model.sv", ROOT / "rtl/bgr_cal.sv", ROOT / "model/bgr_model_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+avdd={avdd}", f"+span={span}", f"+step={step}", "+codes"],
                            cwd=workdir, capture_output=True, text=True, check=True)
    (workdir / "records.log").write_text(result.stdout)
    _, _, searches = measure.read_model_log(result.stdout)
    codes = [line.split() for line in result.stdout.splitlines() if line.startswith("code ")]
    if len(codes) != 64:
        raise measure.MeasureError(f"{len(codes)} code lines, expected 64")
    vrefs = [float(fields[2]) for fields in codes]
    steps = [abs(b - a) for a, b in zip(vrefs, vrefs[1:])]

    print(f"offsets = {len(searches)} ({-span * 1e3:.1f} to {span * 1e3:.1f} mV, {step * 1e3:.3f} mV apart, "
          "at -40, 27 and 125 C)")
    for temp in (-40.0, 27.0, 125.0):
        rows = [row for row in searches if row[0] == temp]
        worst = max(rows, key=lambda row: abs(row[3]))
        print(f"{temp:+.0f} C: residual at most {abs(worst[3]) * 1e3:.4f} mV (offset {worst[1] * 1e3:+.2f} mV, "
              f"code {worst[2]}), codes {min(row[2] for row in rows)} to {max(row[2] for row in rows)}")
    print(f"VREF at 27 C over the codes: {min(vrefs):.5f} to {max(vrefs):.5f} V, "
          f"steps {min(steps) * 1e3:.3f} to {max(steps) * 1e3:.3f} mV")


if __name__ == "__main__":
    try:
        main(sys.argv[1], sys.argv[2], float(sys.argv[3]), float(sys.argv[4]))
    except (measure.MeasureError, IndexError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
