# -----------------------------------------------------------------------------
# test_report_titles.py   plot titles name the corners of the records they plot
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure import report
from measure.report import corner_of, levels_title, listed, model_titles
from measure.waveform import MeasureError


def test_one_corner_is_not_called_the_worst():
    spectrum, ntf = model_titles(["tt"], "tt", 90.09, 103.02)
    assert spectrum == "es_model, tt: SNDR 90.1 dB, SFDR 103.0 dB"
    assert "worst" not in spectrum and "worst" not in ntf
    assert ntf.endswith("at tt")


@pytest.mark.parametrize("corners", [["tt", "ss_cold", "ff_hot"], ["ff_hot", "tt", "ss_cold"]])
def test_several_corners_are_all_named_with_the_worst(corners):
    spectrum, ntf = model_titles(corners, "ff_hot", 88.97, 101.77)
    assert spectrum.startswith("es_model, ff_hot (worst of tt, ss_cold and ff_hot): SNDR 89.0 dB")
    assert "at ff_hot (worst of tt, ss_cold and ff_hot)" in ntf


def test_two_corners():
    spectrum, _ = model_titles(["ss_cold", "tt"], "ss_cold", 90.7, 100.9)
    assert "(worst of tt and ss_cold)" in spectrum


def test_worst_outside_the_records_fails():
    with pytest.raises(MeasureError):
        model_titles(["tt"], "ss_cold", 90.0, 100.0)
    with pytest.raises(MeasureError):
        listed([])


def test_levels_title_names_corners_ideal_and_date():
    title = levels_title(["ideal", "ff_hot", "tt", "ss_cold"], "2026-12-25")
    assert title == ("es_model at tt, ss_cold and ff_hot, and the ideal loop: SNDR against input level, "
                     "sweep of 2026-12-25")
    assert levels_title(["tt"], "2026-12-24").startswith("es_model at tt: ")
    assert levels_title(["ideal"], "2026-12-24").startswith("es_model, the ideal loop: ")
    assert "ss_cold" not in levels_title(["tt", "ideal"], "2026-12-24")
    with pytest.raises(MeasureError):
        levels_title([], "2026-12-24")


def test_corner_of_a_record_folder():
    assert corner_of("build/signoff/electrum_sigma/spec/model/ss_cold/") == "ss_cold"
    assert corner_of("build/signoff/electrum_sigma_sine/spec/sine/tt") == "tt"


# -----------------------------------------------------------------------------
# the plots as drawn, from model records of one and of three corners
# -----------------------------------------------------------------------------

def model_records(root, values):
    freqs = np.linspace(0.0, 6.3e6, 2000)
    for corner, sndr in values:
        run = root / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"sndr_db = {sndr}\nsfdr_db = 101.5\n")
        np.savetxt(run / "model_spectrum.txt", np.column_stack([freqs, -120.0 + 0 * freqs]))
        (run / "model.params").write_text("b1 = 0.333\nb2 = 1.0\na1 = 3.667\na2 = 1.333\n")


def drawn_titles(argv):
    plt = report.pyplot()
    plt.close("all")
    assert report.main(argv) == 0
    titles = [plt.figure(number).axes[0].get_title() for number in plt.get_fignums()]
    plt.close("all")
    return titles


def test_model_plot_of_one_corner(tmp_path):
    model_records(tmp_path / "model", [("tt", 90.09)])
    png, ntf = tmp_path / "spectrum.png", tmp_path / "ntf.png"
    titles = drawn_titles(["model", str(tmp_path / "model"), str(png), str(ntf)])
    assert titles[0].startswith("es_model, tt: SNDR 90.1 dB")
    assert not any("worst" in title for title in titles)
    assert png.stat().st_size > 0 and ntf.stat().st_size > 0


def test_model_plot_of_three_corners(tmp_path):
    model_records(tmp_path / "model", [("tt", 90.09), ("ss_cold", 88.2), ("ff_hot", 89.0)])
    titles = drawn_titles(["model", str(tmp_path / "model"), str(tmp_path / "s.png"), str(tmp_path / "n.png")])
    assert titles[0].startswith("es_model, ss_cold (worst of tt, ss_cold and ff_hot): SNDR 88.2 dB")
    assert "ss_cold (worst of tt, ss_cold and ff_hot)" in titles[1]


def test_levels_plot_without_a_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        report.main(["levels", str(tmp_path / "none"), str(tmp_path / "levels.png")])
    assert not (tmp_path / "levels.png").exists()
