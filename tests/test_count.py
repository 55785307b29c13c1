# -----------------------------------------------------------------------------
# test_count.py   es_count's scanned count against the ones of bs
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from measure.count import SCAN_COLUMNS, counter_check, scanned_count
from measure.waveform import MeasureError, read_wrdata
from records import VDD, counter_record, write_record

CYCLES = 40
PATTERN = np.random.default_rng(11).integers(0, 2, CYCLES + 20)


def scan_of(path):
    """The scanned value of a record, with no window or done check."""
    return scanned_count(read_wrdata(path, list(SCAN_COLUMNS)), VDD, 0.0, 16)[0]


def test_scan_equals_count(tmp_path):
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, PATTERN, CYCLES)
    assert counter_check(path, VDD, CYCLES) == int(np.sum(PATTERN[:CYCLES]))


def test_scan_reads_msb_first(tmp_path):
    # 0x00c1 backwards is 0x8300, and one edge late is 0x0182
    path = tmp_path / "scan.txt"
    counter_record(path, PATTERN, CYCLES, value=0x00C1)
    assert scan_of(path) == 0x00C1


def test_scan_top_bit(tmp_path):
    path = tmp_path / "scan.txt"
    counter_record(path, PATTERN, CYCLES, value=0x8001)
    assert scan_of(path) == 0x8001


def test_count_window_is_cycles_edges(tmp_path):
    # one cycle more or less than the window changes the count by the bit there
    pattern = np.zeros(CYCLES + 20, dtype=int)
    pattern[CYCLES - 1] = 1
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, pattern, CYCLES)
    assert counter_check(path, VDD, CYCLES) == 1
    counter_record(path, pattern, CYCLES, value=0)
    with pytest.raises(MeasureError):
        counter_check(path, VDD, CYCLES)


@pytest.mark.parametrize("offset", [1, -1])
def test_scan_that_differs_fails(tmp_path, offset):
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, PATTERN, CYCLES, value=int(np.sum(PATTERN[:CYCLES])) + offset)
    with pytest.raises(MeasureError, match="scanned out"):
        counter_check(path, VDD, CYCLES)


@pytest.mark.parametrize("bits", [15, 17])
def test_scan_of_wrong_length_fails(tmp_path, bits):
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, PATTERN, CYCLES, scan_bits=bits)
    with pytest.raises(MeasureError, match="scan_en"):
        counter_check(path, VDD, CYCLES)


def test_scan_before_window_ends_fails(tmp_path):
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, PATTERN, CYCLES - 4)
    with pytest.raises(MeasureError, match="before the counting window"):
        counter_check(path, VDD, CYCLES)


def test_scan_without_done_fails(tmp_path):
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, PATTERN, CYCLES, done=False)
    with pytest.raises(MeasureError, match="done"):
        counter_check(path, VDD, CYCLES)


# a window loaded by scan, as the power deck runs it: 5 scan edges load 16
LOAD_BITS = 5
WINDOW = 16
LOADED = np.zeros(60, dtype=int)
LOADED[[6, 8, 9, 13, 20]] = 1          # ones at edges 7, 9, 10, 14 and 21: 5 in edges 7 to 22
LOADED[[5, 23]] = 1                    # and at edges 6 and 24: 4 in edges 8 to 23, 6 in 6 to 21


def test_loaded_window_count(tmp_path):
    path = tmp_path / "power_bits.txt"
    counter_record(path, LOADED, WINDOW, load_bits=LOAD_BITS)
    assert counter_check(path, VDD, WINDOW, load_bits=LOAD_BITS) == 5


def test_loaded_window_of_random_bits(tmp_path):
    path = tmp_path / "power_bits.txt"
    counter_record(path, PATTERN, WINDOW, load_bits=LOAD_BITS)
    assert counter_check(path, VDD, WINDOW, load_bits=LOAD_BITS) == int(np.sum(PATTERN[6:22]))


@pytest.mark.parametrize("offset", [1, -1])
def test_loaded_window_count_one_off_fails(tmp_path, offset):
    path = tmp_path / "power_bits.txt"
    counter_record(path, LOADED, WINDOW, load_bits=LOAD_BITS, value=5 + offset)
    with pytest.raises(MeasureError, match="scanned out"):
        counter_check(path, VDD, WINDOW, load_bits=LOAD_BITS)


@pytest.mark.parametrize("late", [1, -1])
def test_loaded_window_a_cycle_off_fails(tmp_path, late):
    # the counter's window, done and scan one edge late or early
    path = tmp_path / "power_bits.txt"
    counter_record(path, LOADED, WINDOW, load_bits=LOAD_BITS, late=late)
    with pytest.raises(MeasureError):
        counter_check(path, VDD, WINDOW, load_bits=LOAD_BITS)


@pytest.mark.parametrize("late", [1, -1])
def test_count_of_a_window_a_cycle_off_fails(tmp_path, late):
    # edges in place, the count that of the window one edge late (4) or early (6)
    path = tmp_path / "power_bits.txt"
    shifted = int(np.sum(LOADED[6 + late:22 + late]))
    assert shifted == 5 - late
    counter_record(path, LOADED, WINDOW, load_bits=LOAD_BITS, value=shifted)
    with pytest.raises(MeasureError, match="es_count scanned out 4|es_count scanned out 6"):
        counter_check(path, VDD, WINDOW, load_bits=LOAD_BITS)


@pytest.mark.parametrize("recorded, checked", [(4, 5), (6, 5), (0, 5), (5, 0)])
def test_other_scan_load_fails(tmp_path, recorded, checked):
    path = tmp_path / "power_bits.txt"
    counter_record(path, LOADED, WINDOW, load_bits=recorded)
    with pytest.raises(MeasureError, match="scan_en at the first"):
        counter_check(path, VDD, WINDOW, load_bits=checked)


def test_done_before_the_last_edge_fails(tmp_path):
    # done one period early: the loaded window was one cycle short
    path = tmp_path / "power_bits.txt"
    counter_record(path, LOADED, WINDOW, load_bits=LOAD_BITS)
    table = np.loadtxt(path)
    rows = int(round(10.0 / 0.25))
    table[:-rows, 11] = table[rows:, 11]
    np.savetxt(path, table)
    with pytest.raises(MeasureError, match="done is high before"):
        counter_check(path, VDD, WINDOW, load_bits=LOAD_BITS)


def test_missing_loaded_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        counter_check(tmp_path / "power_bits.txt", VDD, WINDOW, load_bits=LOAD_BITS)


def test_record_without_scan_columns_fails(tmp_path):
    path = tmp_path / "testmode_bits.txt"
    x = np.zeros(CYCLES + 2)
    write_record(path, x, x, np.ones(CYCLES + 1))
    with pytest.raises(MeasureError):
        counter_check(path, VDD, CYCLES)


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(MeasureError):
        counter_check(tmp_path / "absent.txt", VDD, CYCLES)
    path = tmp_path / "testmode_bits.txt"
    counter_record(path, PATTERN, CYCLES)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace(" ", " nan ", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        counter_check(path, VDD, CYCLES)
