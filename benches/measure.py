"""Figures that the command benches compute from ngspice output."""

import math
import re

CODE_LINE = re.compile(r"^\s*code\s*=\s*(\S+)\s*$")


class MeasureError(ValueError):
    pass


def box_tc_ppm(temps, volts):
    """Box-method TC: the VREF window over the temperature window, per mean VREF."""
    if len(temps) != len(volts) or len(temps) < 2:
        raise MeasureError("need matching temperature and voltage lists of two or more points")
    for value in list(temps) + list(volts):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"not a finite number: {value!r}")
    span = max(temps) - min(temps)
    if span <= 0:
        raise MeasureError("temperature span is zero")
    mean = sum(volts) / len(volts)
    if mean <= 0:
        raise MeasureError("mean VREF is not positive")
    return (max(volts) - min(volts)) / (mean * span) * 1e6


def code_from_log(text):
    """The trim code of the last 'code = N' line of a powerup log."""
    found = None
    for line in text.splitlines():
        match = CODE_LINE.match(line)
        if match:
            found = match.group(1)
    if found is None:
        raise MeasureError("no code line in the log")
    try:
        value = float(found)
    except ValueError as error:
        raise MeasureError(f"garbled code {found!r}") from error
    if not value.is_integer() or not 0 <= value <= 63:
        raise MeasureError(f"code {found!r} is not an integer from 0 to 63")
    return int(value)


def read_sweep(text):
    """Temperature and VREF columns of a wrdata file (pairs of scale and value)."""
    rows = read_table(text, 2)
    if len(rows) < 2:
        raise MeasureError("sweep has fewer than two points")
    return [row[0] for row in rows], [row[1] for row in rows]


def merge_sweeps(first, second, tolerance=1e-3):
    """One sweep sorted by temperature from two (temps, volts) sweeps that start at the same point.

    A temperature that both hold must give the same VREF within tolerance, since a second operating
    point there means that one of the sweeps left the working state.
    """
    merged = {}
    for temps, volts in (first, second):
        if len(temps) != len(volts) or not temps:
            raise MeasureError("a sweep has no points or unequal columns")
        for temp, volt in zip(temps, volts):
            if temp in merged and abs(merged[temp] - volt) > tolerance:
                raise MeasureError(f"sweeps disagree at {temp} C: {merged[temp]} and {volt} V")
            merged[temp] = volt
    temps = sorted(merged)
    return temps, [merged[temp] for temp in temps]


def read_table(text, columns):
    """Rows of a wrdata file with the given number of columns, as lists of floats."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"line {number}: expected {columns} columns, got {len(fields)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"line {number}: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"line {number}: not finite")
        rows.append(row)
    if not rows:
        raise MeasureError("table is empty")
    return rows


def crossing(xs, ys, level):
    """The x at which y passes level, interpolated; exactly one pass is allowed."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("need matching lists of two or more points")
    found = []
    for i in range(len(xs) - 1):
        low, high = ys[i] - level, ys[i + 1] - level
        if low == 0:
            found.append(xs[i])
        elif low * high < 0:
            found.append(xs[i] + (xs[i + 1] - xs[i]) * low / (low - high))
    if ys[-1] == level:
        found.append(xs[-1])
    if len(found) != 1:
        raise MeasureError(f"{len(found)} crossings of {level}, expected one")
    return found[0]


def core_balance(rows, delta):
    """VREF at which X equals Y, dVREF/d(X - Y) from X - Y at plus and minus delta, and X at balance.

    rows hold (vref, x, vref, y) as wrdata writes a sweep of VREF."""
    vrefs = [row[0] for row in rows]
    if any(row[2] != row[0] for row in rows):
        raise MeasureError("the two scale columns differ")
    diffs = [row[1] - row[3] for row in rows]
    xs = [row[1] for row in rows]
    vbal = crossing(vrefs, diffs, 0.0)
    gain = (crossing(vrefs, diffs, delta) - crossing(vrefs, diffs, -delta)) / (2 * delta)
    return vbal, gain, interpolate(vrefs, xs, vbal)


def interpolate(xs, ys, x):
    """y at x by straight lines between points sorted by x."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("need matching lists of two or more points")
    if not min(xs) <= x <= max(xs):
        raise MeasureError(f"{x} lies outside {min(xs)} to {max(xs)}")
    for i in range(len(xs) - 1):
        if min(xs[i], xs[i + 1]) <= x <= max(xs[i], xs[i + 1]):
            if xs[i + 1] == xs[i]:
                return ys[i]
            return ys[i] + (ys[i + 1] - ys[i]) * (x - xs[i]) / (xs[i + 1] - xs[i])
    raise MeasureError(f"{x} not bracketed")


def read_model_log(text):
    """The model bench's output: the power-up, the held-code sweep and the searches over offsets.

    Lines are 'powerup CODE READY_US', 'sweep TEMP VREF', 'search TEMP VOS CODE RESIDUAL' and a
    last 'done'; any other line that starts with one of these words is garbled."""
    powerup, sweep, searches, done = None, [], [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] not in ("powerup", "sweep", "search", "done"):
            continue
        try:
            if fields[0] == "powerup" and len(fields) == 3:
                powerup = (int(fields[1]), float(fields[2]))
            elif fields[0] == "sweep" and len(fields) == 3:
                sweep.append((float(fields[1]), float(fields[2])))
            elif fields[0] == "search" and len(fields) == 5:
                searches.append((float(fields[1]), float(fields[2]), int(fields[3]), float(fields[4])))
            elif fields[0] == "done" and len(fields) == 1:
                done = True
            else:
                raise ValueError(line)
        except ValueError as error:
            raise MeasureError(f"line {number}: garbled {line.strip()!r}") from error
    if powerup is None or not sweep or not searches or not done:
        raise MeasureError("model log lacks its power-up, sweep, searches or end")
    if not 0 <= powerup[0] <= 63:
        raise MeasureError(f"code {powerup[0]} out of range")
    return powerup, sweep, searches


def largest_difference(first, second):
    """Largest absolute difference of two (temperature, value) lists over the same temperatures."""
    left, right = dict(first), dict(second)
    if len(left) != len(first) or len(right) != len(second):
        raise MeasureError("a temperature appears twice")
    if set(left) != set(right) or not left:
        raise MeasureError("the two sweeps hold different temperatures")
    return max(abs(left[temp] - right[temp]) for temp in left)


def path_offsets(rows, vdd, limit, agree=10e-6):
    """X - Y at every code with the half step off and on, from one dc sweep along a path of codes.

    rows hold (path, servo output, path, code, path, cal); X - Y is minus the servo output. CAL low
    gives the closed-loop table, CAL at vdd the comparator-mode one, and points with CAL between
    are the turn. A code met twice must give the same X - Y within agree."""
    tables = ({}, {})
    for row in rows:
        code, cal = row[3], row[5]
        if abs(code - round(code)) > 1e-6 or not 0 <= round(code) <= 63:
            raise MeasureError(f"code {code} on the path is not an integer from 0 to 63")
        if 1e-6 < cal < vdd - 1e-6:
            continue
        offset = -row[1]
        if abs(offset) > limit:
            raise MeasureError(f"X - Y of {offset} V at code {round(code)}: the servo did not hold the output")
        table = tables[cal >= vdd - 1e-6]
        known = table.setdefault(round(code), offset)
        if abs(known - offset) > agree:
            raise MeasureError(f"code {round(code)} gave {known} and {offset} V on two passes")
    for table in tables:
        if sorted(table) != list(range(64)):
            raise MeasureError(f"the path covers {len(table)} of the 64 codes in one mode")
    return [tables[0][code] for code in range(64)], [tables[1][code] for code in range(64)]
