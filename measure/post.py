# -----------------------------------------------------------------------------
# post.py   figures from the transistor records of the decks
# -----------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

from .count import counter_check, ones, transistor_bits
from .noise import contributors, read_ascii_raw
from .sine import CLOCK_HZ, CYCLES, RATIO, SETTLE_OUTPUTS, SINE_COLUMNS, TONE_HZ, print_figures, record_figures
from .waveform import MeasureError


def sine(folder, vdd):
    """SINAD of 4096 cycles after sinc3 by 64 and a three-parameter fit, and
    the peaks of the integrator states (measure.sine, which the sine bench runs
    on the transistor and model records together)."""
    print_figures(record_figures(os.path.join(folder, "sine_bits.txt"), vdd))


def count(folder, vdd, record, name, cycles):
    """Ones in the first cycles bits of a record, printed under name."""
    print(f"{name} = {ones(transistor_bits(os.path.join(folder, record), vdd, cycles), cycles)}")


def scan(folder, vdd, record, name, cycles, load_bits=0):
    """es_count's scanned count of a window of cycles, printed under name once
    it equals the ones of bs at the same clock edges: its default window from
    the first edge after reset (load_bits 0), or one loaded by load_bits scan
    edges right after reset (measure.count.counter_check)."""
    print(f"{name} = {counter_check(os.path.join(folder, record), vdd, cycles, load_bits=load_bits)}")


def noise(folder, raw, inside, shown=5):
    """The largest contributors of a .noise summary, in uV, and how many of them
    lie outside the blocks named by the prefixes in inside."""
    vectors = read_ascii_raw(os.path.join(folder, raw))
    if "inoise_total" not in vectors:
        raise MeasureError(f"{raw}: no inoise_total")
    ranked = contributors(vectors)
    if len(ranked) < shown:
        raise MeasureError(f"{raw}: {len(ranked)} contributors, {shown} expected")
    for rank, (device, total, flicker) in enumerate(ranked[:shown], 1):
        label = re.sub(r"[^a-z0-9]+", "_", device.lower())
        print(f"top{rank}_{label}_uv = {1e6 * total:.3f}")
        print(f"top{rank}_{label}_flicker_uv = {1e6 * flicker:.3f}")
    outside = sum(1 for device, _, _ in ranked[:shown] if not device.startswith(tuple(inside)))
    print(f"top{shown}_bench_elements = {outside}")
    covered = sum(total**2 for _, total, _ in ranked) ** 0.5 / vectors["inoise_total"]
    print(f"contributors_cover = {covered:.4f}")


def integer(text):
    """A count from the command line; anything else is an error."""
    try:
        return int(text)
    except ValueError:
        raise MeasureError(f"{text!r} is not a whole number") from None


def main(argv):
    if "SIGNOFF_DIR" not in os.environ or "SIGNOFF_VDD" not in os.environ:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
    if argv[:1] == ["sine"] and len(argv) == 1:
        sine(folder, vdd)
    elif argv[:1] == ["count"] and len(argv) == 4:
        count(folder, vdd, argv[1], argv[2], int(argv[3]))
    elif argv[:1] == ["scan"] and len(argv) in (4, 5):
        scan(folder, vdd, argv[1], argv[2], *map(integer, argv[3:]))
    elif argv[:1] == ["noise"] and len(argv) >= 3:
        noise(folder, argv[1], argv[2:])
    else:
        raise MeasureError("usage: post sine | post count RECORD NAME CYCLES | post scan RECORD NAME CYCLES [LOAD_BITS] | post noise RAW BLOCK...")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        sys.exit(1)
