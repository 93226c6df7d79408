# ------------------------------------------------------------------
# rawfile.py  ngspice ASCII raw file reader
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np

from junrail.measure import MeasureError


def read_ascii_raw(path):
    """Vector names and a [point, vector] array of one real ASCII raw plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: raw file is missing")
    lines = path.read_text(errors="replace").splitlines()

    # header
    count = points = None
    names = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex plots are not read")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            if count is None:
                raise MeasureError(f"{path}: variable list before its count")
            for offset in range(1, count + 1):
                if index + offset >= len(lines):
                    raise MeasureError(f"{path}: variable list is cut short")
                fields = lines[index + offset].split()
                if len(fields) < 2 or fields[0] != str(offset - 1):
                    raise MeasureError(f"{path}:{index + offset + 1}: bad variable line")
                names.append(fields[1])
            index += count
        elif line.startswith("Values:"):
            break
        index += 1
    else:
        raise MeasureError(f"{path}: no Values section")
    if not names or points is None or points < 1:
        raise MeasureError(f"{path}: header gives no vectors or no points")

    # values, one per line, the first of each point after its index
    values = []
    for number, line in enumerate(lines[index + 1:], start=index + 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) > 2:
            raise MeasureError(f"{path}:{number}: more than one value on a line")
        try:
            values.append(float(fields[-1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: value is not numeric") from None
    if len(values) != points * len(names):
        raise MeasureError(f"{path}: {len(values)} values, {points} points of {len(names)} vectors expected")
    data = np.array(values).reshape(points, len(names))
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a NaN or an infinite value")
    return names, data


def noise_by_device(path, prefix):
    """Output noise density of each device under an instance prefix, from a .noise summary plot.

    Returns the frequencies and a dict of device name to density (units of
    the output per root hertz). ngspice writes one total per device and its
    parts (_id, _1overf, ...) beside it; only the totals are kept.
    """
    names, data = read_ascii_raw(path)
    if names[0] != "frequency":
        raise MeasureError(f"{path}: first vector is {names[0]}, not frequency")
    head = f"onoise_{prefix}"
    devices = {}
    parts = ("_1overf", "_corl", "_id", "_igb", "_igbd", "_igbs", "_igd", "_igs", "_rd", "_rg", "_rs", "_thermal")
    for column, name in enumerate(names):
        if not name.startswith(head):
            continue
        device = name[len("onoise_"):]
        if device == "spectrum" or device.endswith(parts):
            continue
        devices[device] = data[:, column]
    if not devices:
        raise MeasureError(f"{path}: no device noise under {prefix}")
    return data[:, 0], devices
