# -----------------------------------------------------------------------------
# records.py   synthetic transistor records for the measurement tests
# -----------------------------------------------------------------------------

import numpy as np

from measure.loopcheck import A1, A2, B

VDD = 1.8


def trajectory(inputs, vref=0.6, x2_gain=1.0, a2=A2):
    """Ideal loop states x1[n], x2[n] (one more than the bits) and bits v[n]."""
    x1, x2, v = [0.0], [0.0], []
    for u in inputs:
        bit = 1.0 if u + A1 * x1[-1] + a2 * x2[-1] > 0 else -1.0
        v.append(bit)
        x2.append(x2[-1] + x2_gain * x1[-1])
        x1.append(x1[-1] + B * (u - bit * vref))
    return np.array(x1), np.array(x2), np.array(v)


def write_record(path, x1, x2, v, period=10.0, release=22.5, step=0.5):
    """clk, bs, rst_n, x1, x2 as wrdata writes them (without x2 where it is None).

    p1 of cycle n is [20 + 10 n, 25 + 10 n); the states change in mid-p2 and
    the bit of cycle n is put out as its p1 ends.
    """
    time = np.arange(0.0, period * (len(v) + 4), step)
    clock = np.where(np.mod(time, period) < period / 2, VDD, 0.0)
    state_index = np.clip(np.floor((time - 17.5) / period).astype(int), 0, len(x1) - 1)
    bit_index = np.floor((time - 25.0) / period).astype(int)
    inside = (bit_index >= 0) & (bit_index < len(v))
    bits = np.where(inside, np.take((v > 0) * VDD, np.clip(bit_index, 0, len(v) - 1)), 0.0)
    reset = np.where(time > release, VDD, 0.0)
    signals = [clock, bits, reset, x1[state_index]]
    if x2 is not None:
        signals.append(x2[state_index])
    columns = []
    for value in signals:
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))


def counter_record(path, pattern, cycles, value=None, scan_bits=16, width=16, done=True,
                   load_bits=0, late=0, period=10.0, release=22.5, step=0.25, delay=0.5):
    """clk, bs, rst_n, scan_en, scan_out, done as the testmode and power decks
    write them.

    Rising clock edges fall on multiples of period; edge n is the n-th after
    release, and bs changes just after the falling edges, pattern[n - 1]
    being its value at edge n. With load_bits > 0 scan_en is high from the
    start through edge load_bits (a window shifted in) and the window starts
    at edge load_bits + 2, else at edge 1; late moves it, done and the scan
    later by that many edges. The counted window is cycles edges; done rises
    after the last of them. scan_en then rises after the next falling edge
    for scan_bits rising edges, and scan_out shows bit width - 1 of value
    before the first of them and the next lower bit just after each. value
    defaults to the ones of the counted window.
    """
    offset = (load_bits + 1 if load_bits else 0) + late
    if value is None:
        value = int(np.sum(pattern[offset:offset + cycles]))
    first = int(np.floor(release / period)) + 1
    last = first + offset + cycles - 1
    time = np.arange(0.0, period * (last + scan_bits + 4), step)
    clock = np.where(np.mod(time, period) < period / 2, VDD, 0.0)
    bit_index = np.floor((time - delay + period / 2) / period).astype(int) - first
    inside = (bit_index >= 0) & (bit_index < len(pattern))
    bits = np.where(inside, np.take(np.asarray(pattern) * VDD, np.clip(bit_index, 0, len(pattern) - 1)), 0.0)
    reset = np.where(time > release, VDD, 0.0)
    ended = np.where(time > last * period + delay, VDD, 0.0) if done else np.zeros_like(time)
    loading = time < (first + load_bits - 1) * period + period / 2 + delay if load_bits else time < 0
    scan_start = last * period + period / 2 + delay
    shifting = (time > scan_start) & (time < scan_start + scan_bits * period)
    scan_en = np.where(loading | shifting, VDD, 0.0)
    shifted = np.clip(np.floor((time - delay) / period).astype(int) - last, 0, scan_bits)
    shown = width - 1 - shifted
    scan_out = np.where(shown >= 0, (value >> np.clip(shown, 0, width - 1)) & 1, 0) * VDD
    columns = []
    for signal in (clock, bits, reset, scan_en, scan_out, ended):
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))
