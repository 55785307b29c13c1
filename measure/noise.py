# -----------------------------------------------------------------------------
# noise.py   largest .noise contributors from an ngspice summary
# -----------------------------------------------------------------------------

import re

from .waveform import MeasureError

# a device's integrated input noise; its parts (.1overf, .id, _thermal ...)
# carry one more suffix and are read as parts
MOSFET = re.compile(r"^inoise_total\.m\.(?P<device>.+)\.msky130_[a-z0-9_]+(?P<part>\.[a-z0-9]+)?$")
RESISTOR = re.compile(r"^inoise_total_r\.(?P<device>.+)\.x0\.(?:rbody|rhead)(?P<part>_[a-z0-9]+)?$")
ELEMENT = re.compile(r"^inoise_total\.(?P<device>[^.]+)(?P<part>\.[a-z0-9]+)?$")


def read_ascii_raw(path):
    """Read a one-point ngspice ascii raw file into {vector name: value}."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    try:
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except ValueError:
        raise MeasureError(f"{path}: not an ascii raw file") from None
    # ngspice writes a voltage vector's name as v(name)
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1]) for line in lines[start + 1 : values_at]]
    numbers = " ".join(lines[values_at + 1 :]).split()
    if len(numbers) != len(names) + 1:
        raise MeasureError(f"{path}: {len(numbers) - 1} values for {len(names)} vectors (one point expected)")
    return {name: float(value) for name, value in zip(names, numbers[1:])}


def contributors(vectors):
    """Each device's integrated input noise and its flicker part, in volts rms,
    largest first: [(device, total, flicker)]. A resistor's head and body add."""
    power, flicker = {}, {}
    for name, value in vectors.items():
        for pattern in (MOSFET, RESISTOR, ELEMENT):
            match = pattern.match(name)
            if match:
                break
        else:
            continue
        device, part = match["device"], match["part"]
        if part is None:
            power[device] = power.get(device, 0.0) + value**2
        elif part.lstrip("._") == "1overf":
            flicker[device] = flicker.get(device, 0.0) + value**2
    ranked = sorted(power, key=power.get, reverse=True)
    return [(device, power[device] ** 0.5, flicker.get(device, 0.0) ** 0.5) for device in ranked]
