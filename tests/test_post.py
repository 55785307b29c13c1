# -----------------------------------------------------------------------------
# test_post.py   the sine, count, scan and noise figures of the decks, from known records
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import post
from measure.waveform import MeasureError
from records import counter_record, trajectory, write_record


def sine_record(path, amplitude):
    n = np.arange(post.CYCLES + 2)
    inputs = amplitude * np.sin(2 * np.pi * post.TONE_HZ / post.CLOCK_HZ * n)
    x1, x2, v = trajectory(inputs)
    write_record(path, x1, x2, v)
    return x1, x2


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def test_sine_of_ideal_loop(tmp_path, capsys):
    x1, x2 = sine_record(tmp_path / "sine_bits.txt", 0.4)
    post.sine(tmp_path, 1.8)
    printed = figures(capsys)
    # ideal difference equations: 75 to 77 dB after sinc3/64 and the fit,
    # by the tone's phase over its 1.2 periods
    assert 75.0 < printed["sinad_db"] < 77.5
    assert printed["fit_amplitude"] == pytest.approx(0.4 / 0.6, rel=0.01)
    assert printed["x1_peak_v"] == pytest.approx(np.max(np.abs(x1[: post.CYCLES])), abs=1e-4)
    assert printed["x2_peak_v"] == pytest.approx(np.max(np.abs(x2[: post.CYCLES])), abs=1e-4)


def test_sine_half_amplitude(tmp_path, capsys):
    sine_record(tmp_path / "sine_bits.txt", 0.2)
    post.sine(tmp_path, 1.8)
    assert figures(capsys)["fit_amplitude"] == pytest.approx(0.2 / 0.6, rel=0.01)


def test_sine_short_record_fails(tmp_path):
    x1, x2, v = trajectory(np.zeros(300))
    write_record(tmp_path / "sine_bits.txt", x1, x2, v)
    with pytest.raises(MeasureError):
        post.sine(tmp_path, 1.8)


def test_count_record(tmp_path, capsys):
    x1, x2, v = trajectory(np.full(260, 0.3))
    write_record(tmp_path / "bits.txt", x1, x2, v)
    # count reads clk, bs and rst_n only
    table = np.loadtxt(tmp_path / "bits.txt")
    np.savetxt(tmp_path / "three.txt", table[:, :6])
    post.count(tmp_path, 1.8, "three.txt", "count", 256)
    assert figures(capsys)["count"] == int(np.sum(v[:256] > 0))


def test_scan_record(tmp_path, capsys):
    x1, x2, v = trajectory(np.full(260, 0.3))
    counter_record(tmp_path / "bits.txt", (v > 0).astype(int), 256)
    post.scan(tmp_path, 1.8, "bits.txt", "count", 256)
    assert figures(capsys)["count"] == int(np.sum(v[:256] > 0))


def test_scan_that_differs_fails(tmp_path):
    x1, x2, v = trajectory(np.full(260, 0.3))
    counter_record(tmp_path / "bits.txt", (v > 0).astype(int), 256, value=int(np.sum(v[:256] > 0)) - 1)
    with pytest.raises(MeasureError):
        post.scan(tmp_path, 1.8, "bits.txt", "count", 256)


def test_scan_of_loaded_window(tmp_path, capsys):
    pattern = np.zeros(60, dtype=int)
    pattern[[5, 6, 7, 21, 22]] = 1          # edges 6 to 8 and 22, 23: 3 in edges 7 to 22
    counter_record(tmp_path / "power_bits.txt", pattern, 16, load_bits=5)
    post.scan(tmp_path, 1.8, "power_bits.txt", "scan_count", 16, 5)
    assert figures(capsys)["scan_count"] == 3


def test_scan_command_line(tmp_path, monkeypatch, capsys):
    pattern = np.zeros(60, dtype=int)
    pattern[[5, 6, 7, 21, 22]] = 1
    counter_record(tmp_path / "power_bits.txt", pattern, 16, load_bits=5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["scan", "power_bits.txt", "scan_count", "16", "5"]) == 0
    assert figures(capsys)["scan_count"] == 3
    with pytest.raises(MeasureError, match="whole number"):
        post.main(["scan", "power_bits.txt", "scan_count", "16", "five"])
    with pytest.raises(MeasureError, match="scan_en at the first"):
        post.main(["scan", "power_bits.txt", "scan_count", "16"])


def test_post_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        post.main(["sine"])


def noise_summary(path, vectors):
    """A one-point ascii raw file as ngspice writes the .noise summary."""
    lines = ["Title: test", "Plotname: Integrated Noise", "Flags: real",
             f"No. Variables: {len(vectors)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\tv({name})\tvoltage" for index, name in enumerate(vectors)]
    lines += ["Values:", f" 0\t{list(vectors.values())[0]:e}"]
    lines += [f"\t{value:e}" for value in list(vectors.values())[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_noise_contributors_ranked(tmp_path, capsys):
    mos = "inoise_total.m.xota.{}.msky130_fd_pr__nfet_01v8"
    vectors = {
        "inoise_total": 5e-6,
        mos.format("xmsp"): 3e-6, mos.format("xmsp") + ".1overf": 2.9e-6,
        mos.format("xmsn"): 3e-6, mos.format("xmsn") + ".id": 0.5e-6,
        mos.format("xm1"): 2e-6,
        # a resistor's head and body add in power
        "inoise_total_r.xbias.xr1.x0.rbody": 0.3e-6, "inoise_total_r.xbias.xr1.x0.rhead": 0.4e-6,
        "inoise_total_r.xbias.xr1.x0.rbody_thermal": 0.3e-6,
        "inoise_total.rinp": 1e-6,
    }
    noise_summary(tmp_path / "summary.raw", vectors)
    post.noise(tmp_path, "summary.raw", ["xota.", "xbias."])
    printed = figures(capsys)
    assert printed["top1_xota_xmsp_uv"] == pytest.approx(3.0)
    assert printed["top1_xota_xmsp_flicker_uv"] == pytest.approx(2.9)
    assert printed["top3_xota_xm1_uv"] == pytest.approx(2.0)
    assert printed["top4_rinp_uv"] == pytest.approx(1.0)
    assert printed["top5_xbias_xr1_uv"] == pytest.approx(0.5)
    assert printed["top5_bench_elements"] == 1


def test_noise_without_total_fails(tmp_path):
    noise_summary(tmp_path / "summary.raw", {"inoise_total.m.xota.xm1.msky130_fd_pr__nfet_01v8": 1e-6})
    with pytest.raises(MeasureError):
        post.noise(tmp_path, "summary.raw", ["xota."])
