# -----------------------------------------------------------------------------
# test_relay.py   a record's bs as a PWL source for the counter's run
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.count import SCAN_COLUMNS, transistor_bits
from measure.relay import crossings, pwl_points, relay
from measure.waveform import MeasureError
from records import VDD, counter_record


def points_of(text):
    """(time, volts) corners of a source written by relay."""
    rows = [line[1:].split() for line in text.splitlines() if line.startswith("+ ") and line != "+ )"]
    return np.array([[float(at), float(volts)] for at, volts in rows])


def test_crossings_of_a_ramp():
    # 0 V at 0, 1.8 V at 10, 0 V at 20: mid-supply at 5 rising and 15 falling
    time = np.array([0.0, 10.0, 20.0])
    signal = np.array([0.0, 1.8, 0.0])
    times, rising, start = crossings(time, signal, 0.9)
    assert times == pytest.approx([5.0, 15.0])
    assert list(rising) == [True, False]
    assert start == 0


def test_crossings_start_high():
    time = np.array([0.0, 4.0, 8.0])
    signal = np.array([1.8, 1.8, 0.0])
    times, rising, start = crossings(time, signal, 0.9)
    assert times == pytest.approx([6.0])
    assert list(rising) == [False]
    assert start == 1


def test_points_centre_each_edge_on_its_crossing():
    points = pwl_points(np.array([5.0, 15.0]), np.array([True, False]), 0, 1.8, 1.0)
    assert np.ravel(points) == pytest.approx(np.ravel([(0.0, 0.0), (4.5, 0.0), (5.5, 1.8), (14.5, 1.8), (15.5, 0.0)]))


def test_points_from_a_high_start():
    points = pwl_points(np.array([6.0]), np.array([False]), 1, 1.8, 2.0)
    assert np.ravel(points) == pytest.approx(np.ravel([(0.0, 1.8), (5.0, 1.8), (7.0, 0.0)]))


@pytest.mark.parametrize("start", [0, 1])
def test_points_refuse_a_crossing_against_the_level(start):
    # a rise from a high level (or a fall from a low one) is a garbled input
    with pytest.raises(MeasureError, match="one direction"):
        pwl_points(np.array([5.0]), np.array([bool(start)]), start, 1.8, 1.0)


@pytest.mark.parametrize("times", [[5.0, 5.8], [5.0, 6.0]])
def test_points_refuse_crossings_closer_than_an_edge(times):
    with pytest.raises(MeasureError, match="closer than an edge"):
        pwl_points(np.array(times), np.array([True, False]), 0, 1.8, 1.0)


def test_points_refuse_a_crossing_at_the_start():
    with pytest.raises(MeasureError, match="start"):
        pwl_points(np.array([0.4]), np.array([True]), 0, 1.8, 1.0)


def test_relayed_bits_equal_the_record(tmp_path):
    # the source, read at the record's own clock edges, gives the record's bits
    pattern = np.random.default_rng(5).integers(0, 2, 60)
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, pattern, 40)
    text = relay(str(path), list(SCAN_COLUMNS), "bs", VDD, 0.1, "vbs", "bs_s")
    assert text.splitlines()[1] == "vbs bs_s 0 pwl("
    points = points_of(text)
    table = np.loadtxt(path)
    relayed = np.interp(table[:, 0], points[:, 0], points[:, 1])
    np.savetxt(tmp_path / "relayed.txt", np.column_stack([table[:, 0], table[:, 1], table[:, 0], relayed,
                                                          table[:, 0], table[:, 5]]))
    expected = transistor_bits(path, VDD, 40, SCAN_COLUMNS)
    assert np.array_equal(transistor_bits(tmp_path / "relayed.txt", VDD, 40), expected)
    assert np.array_equal(expected, pattern[:40])


def test_relay_of_a_missing_column_fails(tmp_path):
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, np.ones(50, dtype=int), 40)
    with pytest.raises(MeasureError, match="no column"):
        relay(str(path), list(SCAN_COLUMNS), "x1", VDD, 0.1, "vbs", "bs_s")


def test_relay_of_a_garbled_record_fails(tmp_path):
    path = tmp_path / "testmode_bits.txt"
    path.write_text("0 0 0\n1 1 x\n")
    with pytest.raises(MeasureError):
        relay(str(path), ["clk", "bs"], "bs", VDD, 0.1, "vbs", "bs_s")
    with pytest.raises(MeasureError):
        relay(str(tmp_path / "none.txt"), ["clk", "bs"], "bs", VDD, 0.1, "vbs", "bs_s")
