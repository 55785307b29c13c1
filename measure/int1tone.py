# -----------------------------------------------------------------------------
# int1tone.py   the first integrator's step error on a tone, beside the model
# -----------------------------------------------------------------------------
# A transistor record of es_mod over a whole number of periods of a tone
# (benches/int1_tone.sp) gives x1 at each decision and each bit. The first
# integrator's step error, referred to the input,
#   e[n] = (x1[n+1] - x1[n]) / b - (u[n] - v[n] vref),
# enters the loop where the input does and reaches the bitstream unshaped.
# Over whole periods a plain DFT puts the tone's k-th harmonic of e in bin
# k * periods. The error is a function of each cycle's charge on Cs1, so its
# harmonics in dBc stand for those of any tone of the same amplitude; for the
# sndr row's 3.797 kHz tone, harmonics 2 to floor(band / tone) lie in band.
# With them added to es_model's noise and spurs:
#   SNDR = -10 log10(10^(-SNDR_model / 10) + sum_k 10^(H_k / 10))
#   SFDR = min(SFDR_model, -max_k H_k)
# H_k in dBc of the tone's amplitude.

import argparse
import math
import sys

import numpy as np

from .loopcheck import B, CLOCK_HZ, tone_at_decisions
from .waveform import MeasureError, read_wrdata, rising_edges, sample_at

COLUMNS = ["clk", "bs", "rst_n", "x1"]
# floor for a harmonic that the record holds none of, dBc
FLOOR_DBC = -300.0


def decision_states(path, vdd, cycles):
    """x1 at decisions 0..cycles (clk falling after rst_n rises) and the bits
    v[0..cycles-1], each read at the clk rising edge after its decision."""
    wave = read_wrdata(path, COLUMNS)
    threshold = vdd / 2.0
    release = rising_edges(wave["time"], wave["rst_n"], threshold)
    if len(release) != 1:
        raise MeasureError(f"{path}: rst_n rises {len(release)} times, once expected")
    falling = rising_edges(wave["time"], -wave["clk"], -threshold)
    falling = falling[falling > release[0]]
    rising = rising_edges(wave["time"], wave["clk"], threshold)
    rising = rising[rising > release[0]]
    if len(falling) < cycles + 1 or len(rising) < cycles:
        raise MeasureError(f"{path}: {len(falling)} falling and {len(rising)} rising clock "
                           f"edges after release, {cycles + 1} and {cycles} needed")
    falling = falling[:cycles + 1]
    rising = rising[:cycles]
    if not (np.all(falling[:-1] < rising) and np.all(rising < falling[1:])):
        raise MeasureError(f"{path}: clock edges do not alternate after release")
    x1 = np.interp(falling, wave["time"], wave["x1"])
    v = 2 * sample_at(wave["time"], wave["bs"], rising, threshold) - 1
    return x1, v.astype(float)


def step_error(u, x1, v, vref):
    """Each cycle's first-integrator step error referred to the input, V."""
    x1, v = np.asarray(x1, dtype=float), np.asarray(v, dtype=float)
    if len(x1) != len(v) + 1 or len(v) < 2:
        raise MeasureError("x1 needs one sample more than the bits")
    if not set(np.unique(v)) <= {-1.0, 1.0}:
        raise MeasureError("bits must be +-1")
    if not np.all(np.isfinite(x1)):
        raise MeasureError("x1 values that are not finite")
    return np.diff(x1) / B - (np.asarray(u, dtype=float) - v * vref)


def whole_periods(cycles, tone_hz, clock_hz=CLOCK_HZ):
    """Periods of the tone in the record; an error unless a whole number."""
    periods = cycles * tone_hz / clock_hz
    if not tone_hz > 0.0 or periods < 1.0 or abs(periods - round(periods)) > 1e-6:
        raise MeasureError(f"{cycles} cycles hold {periods:.6g} periods of the tone, "
                           "a whole number needed")
    return int(round(periods))


def harmonics(error, periods, amplitude, orders):
    """{k: amplitude of the error's k-th harmonic in dBc of amplitude}."""
    error = np.asarray(error, dtype=float)
    spectrum = np.fft.rfft(error)
    result = {}
    for k in orders:
        index = k * periods
        if index >= len(spectrum) - 1:
            raise MeasureError(f"harmonic {k} lies at or beyond half the clock")
        peak = 2.0 * abs(spectrum[index]) / len(error)
        result[k] = 20.0 * math.log10(peak / amplitude) if peak > 0.0 else FLOOR_DBC
    return result


def in_band_orders(band_hz, tone_hz):
    """Harmonic orders 2.. of tone_hz that lie within band_hz."""
    last = int(math.floor(band_hz / tone_hz))
    if last < 2:
        raise MeasureError(f"no harmonic of {tone_hz:g} Hz lies in {band_hz:g} Hz")
    return list(range(2, last + 1))


def combine(model_sndr_db, model_sfdr_db, harmonic_dbc):
    """SNDR and SFDR with the harmonics added to the model's noise and spurs."""
    if not harmonic_dbc:
        raise MeasureError("no harmonics to add")
    values = [model_sndr_db, model_sfdr_db, *harmonic_dbc.values()]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("figures that are not finite")
    noise = 10.0 ** (-model_sndr_db / 10.0)
    noise += sum(10.0 ** (dbc / 10.0) for dbc in harmonic_dbc.values())
    sndr = -10.0 * math.log10(noise)
    sfdr = min(model_sfdr_db, -max(harmonic_dbc.values()))
    return sndr, sfdr


def main(argv):
    parser = argparse.ArgumentParser(description="first-integrator step error on a tone")
    parser.add_argument("path")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="the tone's peak, V")
    parser.add_argument("--tone", type=float, required=True, help="the record's tone, Hz")
    parser.add_argument("--model-sndr", type=float, required=True, help="es_model's SNDR, dB")
    parser.add_argument("--model-sfdr", type=float, required=True, help="es_model's SFDR, dB")
    parser.add_argument("--model-tone", type=float, required=True, help="the model's tone, Hz")
    parser.add_argument("--band", type=float, required=True, help="signal band, Hz")
    arguments = parser.parse_args(argv)
    if not arguments.amplitude > 0.0:
        raise MeasureError("the tone's amplitude must be positive")
    periods = whole_periods(arguments.cycles, arguments.tone)
    orders = in_band_orders(arguments.band, arguments.model_tone)
    x1, v = decision_states(arguments.path, arguments.vdd, arguments.cycles)
    u = tone_at_decisions(arguments.amplitude, arguments.tone, arguments.cycles)
    error = step_error(u, x1, v, arguments.vref)
    found = harmonics(error, periods, arguments.amplitude, orders)
    sndr, sfdr = combine(arguments.model_sndr, arguments.model_sfdr, found)
    worst = max(found, key=found.get)
    rms = float(np.sqrt(np.mean((error - np.mean(error)) ** 2)))
    print(f"step_error_rms_uv = {rms * 1e6:.2f}")
    for k, dbc in found.items():
        print(f"h{k}_dbc = {dbc:.2f}")
    print(f"worst_harmonic = {worst}")
    print(f"model_sndr_db = {arguments.model_sndr:.2f}")
    print(f"model_sfdr_db = {arguments.model_sfdr:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"int1tone: {error}", file=sys.stderr)
        sys.exit(1)
