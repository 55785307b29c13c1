# -----------------------------------------------------------------------------
# test_sine.py   the sine bench's post and loop check: transistor and model
#                records of the tone, known answers and broken inputs
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import loopcheck, sine
from measure.waveform import MeasureError
from records import trajectory, write_record

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 1e9 / sine.CLOCK_HZ


def tone_loop(amplitude=0.4, x2_gain=1.0, cycles=sine.CYCLES):
    """The ideal loop on the tone as the decks apply it (u at each decision)."""
    return trajectory(loopcheck.tone_at_decisions(amplitude, sine.TONE_HZ, cycles), x2_gain=x2_gain)


def write_model_bits(path, v):
    path.write_text("".join(f"{int(bit > 0)}\n" for bit in v))


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_tone_at_decisions_known_values():
    # decision n comes n + 1/4 periods after the tone starts
    u = loopcheck.tone_at_decisions(0.4, sine.CLOCK_HZ / 8, 3)
    assert u == pytest.approx(0.4 * np.sin(2 * np.pi / 8 * np.array([0.25, 1.25, 2.25])))


def test_ideal_loop_sinad_and_amplitude():
    # the difference equations alone on this tone and phase, after sinc3/64
    # and the fit; a 0.4 V peak on a 0.6 V reference fits 2/3 of full scale
    _, _, v = tone_loop()
    found = sine.stream_figures(v)
    assert found["sinad_db"] == pytest.approx(77.28, abs=0.05)
    assert found["fit_amplitude"] == pytest.approx(0.4 / 0.6, rel=0.01)
    assert abs(found["fit_offset"]) < 1e-4
    assert found["ones"] == int(np.sum(v > 0))
    half = sine.stream_figures(tone_loop(0.2)[2])
    assert half["fit_amplitude"] == pytest.approx(0.2 / 0.6, rel=0.01)


def test_half_second_integrator_loses_six_db():
    assert sine.stream_figures(tone_loop(x2_gain=0.5)[2])["sinad_db"] == pytest.approx(71.08, abs=0.05)


def test_record_and_model_bits_read_alike(tmp_path):
    x1, x2, v = tone_loop()
    write_record(tmp_path / "sine_bits.txt", x1, x2, v)
    write_model_bits(tmp_path / "model_bits.txt", v)
    transistor = sine.record_figures(tmp_path / "sine_bits.txt", 1.8)
    model = sine.model_figures(tmp_path / "model_bits.txt")
    assert transistor["sinad_db"] == model["sinad_db"]
    assert transistor["ones"] == model["ones"]
    assert transistor["x1_peak_v"] == pytest.approx(np.max(np.abs(x1[: sine.CYCLES])), abs=1e-4)
    assert transistor["x2_peak_v"] == pytest.approx(np.max(np.abs(x2[: sine.CYCLES])), abs=1e-4)


@pytest.mark.parametrize("worse", ["model", "transistors"])
def test_gap_in_both_orders(tmp_path, capsys, worse):
    good, bad = tone_loop(), tone_loop(x2_gain=0.5)
    record, model = (good, bad) if worse == "model" else (bad, good)
    write_record(tmp_path / "sine_bits.txt", *record)
    write_model_bits(tmp_path / "model_bits.txt", model[2])
    assert sine.main([str(tmp_path / "sine_bits.txt"), str(tmp_path / "model_bits.txt"), "--vdd", "1.8"]) == 0
    found = printed(capsys.readouterr().out)
    assert found["sinad_gap_db"] == pytest.approx(77.28 - 71.08, abs=0.1)
    assert found["sinad_gap_db"] == pytest.approx(abs(found["model_sinad_db"] - found["sinad_db"]), abs=0.011)
    expected = 71.08 if worse == "transistors" else 77.28
    assert found["sinad_db"] == pytest.approx(expected, abs=0.05)


def test_broken_model_bits_fail(tmp_path):
    _, _, v = tone_loop()
    with pytest.raises(MeasureError):
        sine.model_figures(tmp_path / "missing.txt")
    write_model_bits(tmp_path / "short.txt", v[:-1])
    with pytest.raises(MeasureError):
        sine.model_figures(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("1\n0\n2\n" * 2000)
    with pytest.raises(MeasureError):
        sine.model_figures(tmp_path / "garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        sine.model_figures(tmp_path / "empty.txt")


def test_broken_transistor_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        sine.record_figures(tmp_path / "missing.txt", 1.8)
    x1, x2, v = tone_loop(cycles=300)
    write_record(tmp_path / "short.txt", x1, x2, v)
    with pytest.raises(MeasureError):
        sine.record_figures(tmp_path / "short.txt", 1.8)
    (tmp_path / "garbled.txt").write_text("0 0 0 1.8 x\n")
    with pytest.raises(MeasureError):
        sine.record_figures(tmp_path / "garbled.txt", 1.8)


def test_command_fails_on_missing_model(tmp_path):
    x1, x2, v = tone_loop()
    write_record(tmp_path / "sine_bits.txt", x1, x2, v)
    result = subprocess.run(["python3", "-m", "measure.sine", str(tmp_path / "sine_bits.txt"),
                             str(tmp_path / "model_bits.txt"), "--vdd", "1.8"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "sinad_gap_db" not in result.stdout


def test_loop_check_of_tone_record(tmp_path, capsys):
    cycles = 600
    x1, x2, v = tone_loop(cycles=cycles)
    write_record(tmp_path / "sine_bits.txt", x1, x2, v)
    arguments = [str(tmp_path / "sine_bits.txt"), "--vdd", "1.8", "--vin", "0", "--vref", "0.6",
                 "--cycles", str(cycles), "--tone", str(sine.TONE_HZ)]
    assert loopcheck.main(arguments + ["--amplitude", "0.4"]) == 0
    assert printed(capsys.readouterr().out)["loop_errors"] == 0
    # the tone with the wrong sign, or left out, breaks the first integrator's steps
    for amplitude in ("-0.4", "0"):
        assert loopcheck.main(arguments + ["--amplitude", amplitude]) == 0
        assert printed(capsys.readouterr().out)["step1_errors"] > 50
    with pytest.raises(MeasureError):
        loopcheck.main(arguments[:-2] + ["--amplitude", "0.4"])


def run_tone_model(tmp_path, lead_ns):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), "model/es_model.sv",
                    "model/tb_es_model.sv"], cwd=ROOT, check=True, timeout=120)
    bits = tmp_path / f"bits_{lead_ns}.txt"
    subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+cycles={sine.CYCLES}", "+reset_cycles=30",
                    "+amplitude=0.4", f"+tone_hz={sine.TONE_HZ!r}", f"+tone_lead_ns={lead_ns!r}",
                    f"+bits={bits}"], cwd=ROOT, check=True, capture_output=True, timeout=120)
    return 2.0 * np.loadtxt(bits) - 1.0


def test_ideal_model_follows_the_decks_tone(tmp_path):
    # es_model with no block parameters is the difference equations: with the
    # tone's lead of a quarter period it gives the same bits as the loop on
    # tone_at_decisions, and without the lead other bits
    _, _, v = tone_loop()
    assert np.array_equal(run_tone_model(tmp_path, PERIOD_NS / 4), v)
    assert not np.array_equal(run_tone_model(tmp_path, 0.0), v)
