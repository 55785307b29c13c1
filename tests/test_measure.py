# -----------------------------------------------------------------------------
# test_measure.py   known-answer tests of the measurement code
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.count import ones, read_bits, transistor_bits
from measure.decimate import sinc3
from measure.sinefit import fit_sine, sinad_db
from measure.spectrum import band_figures
from measure.waveform import MeasureError, bits_after, read_wrdata, rising_edges


# -----------------------------------------------------------------------------
# sinc3
# -----------------------------------------------------------------------------

def test_sinc3_dc_gain_and_startup():
    out = sinc3(np.ones(64 * 6), 64)
    assert len(out) == 6
    # first output: sum of (k+1)(k+2)/2 for k < 64, over 64^3
    assert out[0] == pytest.approx(math.comb(66, 3) / 64**3, rel=1e-12)
    assert out[2:] == pytest.approx(np.ones(4), abs=1e-12)


def test_sinc3_density():
    pattern = np.tile([1, -1, -1, -1], 64 * 4)
    assert sinc3(pattern, 64)[3:] == pytest.approx(-0.5, abs=1e-12)


def test_sinc3_too_short():
    with pytest.raises(MeasureError):
        sinc3(np.ones(100), 64)


# -----------------------------------------------------------------------------
# sine fit
# -----------------------------------------------------------------------------

def test_fit_known_sine_and_noise():
    rate, frequency = 1000.0, 37.0
    n = np.arange(4000)
    noise = np.random.default_rng(7).normal(0.0, 1e-3, len(n))
    samples = 0.5 * np.cos(2 * np.pi * frequency / rate * n + 0.3) + 0.1 + noise
    amplitude, phase, offset, rms = fit_sine(samples, frequency, rate)
    assert amplitude == pytest.approx(0.5, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=1e-2)
    assert offset == pytest.approx(0.1, abs=1e-4)
    assert sinad_db(samples, frequency, rate) == pytest.approx(20 * math.log10(0.5 / math.sqrt(2) / 1e-3), abs=0.2)


def test_fit_phase_sign():
    n = np.arange(500)
    samples = np.sin(2 * np.pi * 0.01 * n)
    _, phase, _, _ = fit_sine(samples, 10.0, 1000.0)
    assert phase == pytest.approx(-np.pi / 2, abs=1e-6)


def test_fit_rejects_garbage():
    with pytest.raises(MeasureError):
        fit_sine([1.0, float("nan")] * 10, 1.0, 100.0)
    with pytest.raises(MeasureError):
        fit_sine([1.0, 2.0], 1.0, 100.0)


# -----------------------------------------------------------------------------
# spectrum
# -----------------------------------------------------------------------------

def tone(n, k, amplitude):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + 0.4)


def test_band_sndr_known_noise():
    n, k = 8192, 79
    noise = np.random.default_rng(3).normal(0.0, 1e-4, n)
    record = tone(n, k, 0.5) + noise
    sndr, _ = band_figures(record, k, n // 2 - 2)
    # white noise over almost the whole band
    assert sndr == pytest.approx(10 * math.log10(0.125 / 1e-8), abs=0.3)


@pytest.mark.parametrize("first,second", [(1e-4, 3e-5), (3e-5, 1e-4)])
def test_sfdr_picks_largest_spur_in_either_order(first, second):
    n, k = 8192, 79
    record = tone(n, k, 0.5) + tone(n, 2 * k, first) + tone(n, 3 * k, second)
    record += np.random.default_rng(5).normal(0.0, 1e-8, n)
    _, sfdr = band_figures(record, k, 400)
    assert sfdr == pytest.approx(20 * math.log10(0.5 / max(first, second)), abs=0.1)


def test_spur_outside_band_ignored():
    n, k = 8192, 79
    record = tone(n, k, 0.5) + tone(n, 600, 1e-2) + tone(n, 3 * k, 1e-5)
    record += np.random.default_rng(5).normal(0.0, 1e-9, n)
    _, sfdr = band_figures(record, k, 400)
    assert sfdr == pytest.approx(20 * math.log10(0.5 / 1e-5), abs=0.1)


def test_spectrum_rejects_bad_input():
    with pytest.raises(MeasureError):
        band_figures(np.full(1024, np.nan), 10, 100)
    with pytest.raises(MeasureError):
        band_figures(tone(1024, 200, 1.0), 200, 100)


# -----------------------------------------------------------------------------
# clock-edge sampling and counts
# -----------------------------------------------------------------------------

def clocked_record(path, pattern, period=10.0, release=22.5, step=0.25):
    """clk, bs, rst_n table: bs changes on falling clk edges to the next pattern bit."""
    time = np.arange(0.0, period * (len(pattern) + 4), step)
    phase = np.mod(time, period)
    clock = np.where(phase < period / 2, 1.8, 0.0)
    # bit k is put out at the falling edge of cycle k after release
    index = np.floor((time - release - period / 4) / period).astype(int)
    data = np.where((index >= 0) & (index < len(pattern)), np.take(pattern, np.clip(index, 0, len(pattern) - 1)), 0)
    reset = np.where(time > release, 1.8, 0.0)
    columns = []
    for value in (clock, 1.8 * data, reset):
        columns += [time, value]
    np.savetxt(path, np.column_stack(columns))
    return time, clock, 1.8 * data


def test_rising_edges_and_sampling(tmp_path):
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    path = tmp_path / "wave.txt"
    clocked_record(path, pattern)
    bits = transistor_bits(path, 1.8, len(pattern) - 1)
    # the first rising edge after release reads the bit put out on the falling edge before it
    assert list(bits) == pattern[: len(pattern) - 1]


def test_falling_edge_would_differ(tmp_path):
    pattern = [1, 0, 0, 1, 1, 1, 0, 1]
    path = tmp_path / "wave.txt"
    time, clock, data = clocked_record(path, pattern)
    falling = rising_edges(time, -clock, -0.9)
    assert list(bits_after(time, clock, data, 22.5, 0.9, 6)) != list((np.interp(falling[3:9], time, data) > 0.9).astype(int))


def test_ones_counts():
    assert ones(np.array([1, 0, 1, 1, 0, 0]), 4) == 3
    with pytest.raises(MeasureError):
        ones(np.array([1, 0]), 4)


def test_missing_and_garbled_records(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", ["clk", "bs", "rst_n"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0\n1e-9 1.8 x 0 1e-9 0\n")
    with pytest.raises(MeasureError):
        read_wrdata(garbled, ["clk", "bs", "rst_n"])
    narrow = tmp_path / "narrow.txt"
    narrow.write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(MeasureError):
        read_wrdata(narrow, ["clk", "bs", "rst_n"])


def test_short_record_fails(tmp_path):
    path = tmp_path / "wave.txt"
    clocked_record(path, [1, 0, 1])
    with pytest.raises(MeasureError):
        transistor_bits(path, 1.8, 256)


def test_model_bits(tmp_path):
    good = tmp_path / "bits.txt"
    good.write_text("1\n0\n1\n")
    assert list(read_bits(good)) == [1, 0, 1]
    bad = tmp_path / "bad.txt"
    bad.write_text("1\n2\n")
    with pytest.raises(MeasureError):
        read_bits(bad)
    with pytest.raises(MeasureError):
        read_bits(tmp_path / "absent.txt")
