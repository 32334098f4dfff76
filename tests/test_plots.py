"""Datasheet curve reader tests"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).parents[1] / "scripts"))
from plots import (InputError, best_code, calibration_trace, main, nearest_row,  # noqa: E402
                   read_codes, read_sweep, read_trace, search_start)

CASES = pathlib.Path(__file__).parent / "cases"


def test_codes_read_in_order():
    codes = read_codes((CASES / "ac_codes.log").read_text())
    assert len(codes) == 16
    assert codes[0] == (-4.5, 15.1, 3.1)
    assert codes[15] == (-5.9, 17.3, 2.9)


def test_best_code_is_the_lowest_s11_either_way_round():
    codes = read_codes((CASES / "ac_codes.log").read_text())
    assert best_code(codes) == 8
    assert best_code(codes[::-1]) == 7


def test_missing_code_fails():
    text = (CASES / "ac_codes.log").read_text().replace("code 11 s11_db", "kode 11 s11_db")
    with pytest.raises(InputError, match=r"codes \[11\]"):
        read_codes(text)


def test_twice_printed_code_fails():
    text = (CASES / "ac_codes.log").read_text() + "code 3 s11_db -1.0 gain_db 1.0 nf_db 1.0\n"
    with pytest.raises(InputError, match="twice"):
        read_codes(text)


def test_nan_fails():
    text = (CASES / "ac_codes.log").read_text().replace("code 5 s11_db -11.6", "code 5 s11_db nan")
    with pytest.raises(InputError, match="not finite"):
        read_codes(text)


def test_calibration_code_lines_are_not_ac_lines():
    text = "\n".join(f"code {code} s11_db -{code}.0" for code in range(16))
    with pytest.raises(InputError):
        read_codes(text)


def test_sweep_reads_code_and_rows():
    code, rows = read_sweep((CASES / "ac_sweep.log").read_text())
    assert code == 7
    assert rows[1] == (2.4, 17.5, 2.3, -18.0)
    assert nearest_row(rows, 2.44) == (2.45, 17.9, 2.2, -25.0)
    assert nearest_row(rows[::-1], 2.44) == (2.45, 17.9, 2.2, -25.0)


def test_sweep_without_code_fails():
    text = (CASES / "ac_sweep.log").read_text().replace("sweep_code = 7", "")
    with pytest.raises(InputError, match="sweep_code"):
        read_sweep(text)


def test_sweep_with_garbled_line_fails():
    text = (CASES / "ac_sweep.log").read_text().replace("nf_db 2.2", "nf_db")
    with pytest.raises(InputError, match="unreadable"):
        read_sweep(text)


def test_sweep_with_falling_frequency_fails():
    text = (CASES / "ac_sweep.log").read_text().replace("freq_ghz 2.6", "freq_ghz 2.3")
    with pytest.raises(InputError, match="do not rise"):
        read_sweep(text)


def test_trace_counts_clocks_from_reset_release():
    trace = calibration_trace(read_trace((CASES / "calibration_trace.txt").read_text()))
    assert trace["clocks"][3:] == pytest.approx([2.0, 6.0, 10.0])
    assert trace["done"] == pytest.approx(8.0)
    assert trace["code"] == [15, 15, 15, 7, 5, 5]
    assert trace["det"][4] == pytest.approx(0.20)
    assert trace["ha"][4] == pytest.approx(0.19)
    assert trace["hb"][4] == pytest.approx(0.18)


def test_search_starts_a_clock_before_the_second_code_change():
    trace = calibration_trace(read_trace((CASES / "calibration_trace.txt").read_text()))
    assert search_start(trace) == pytest.approx(5.0)


def test_trace_without_a_rising_reset_fails():
    lines = (CASES / "calibration_trace.txt").read_text().splitlines()
    header, rows = lines[0], lines[1:]
    falling = [row.split() for row in rows]
    for row in falling:
        row[1] = "0.0" if row[1] == "1.2" else "1.2"
    text = "\n".join([header] + [" ".join(row) for row in falling])
    with pytest.raises(InputError, match="no rising edge"):
        calibration_trace(read_trace(text))


def test_trace_missing_column_fails():
    text = (CASES / "calibration_trace.txt").read_text().replace("v(xdut.xanalog.hb)", "v(hb)")
    with pytest.raises(InputError, match="no column"):
        read_trace(text)


def test_trace_short_row_fails():
    lines = (CASES / "calibration_trace.txt").read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:-1])
    with pytest.raises(InputError, match="fields"):
        read_trace("\n".join(lines))


def test_trace_garbled_number_fails():
    text = (CASES / "calibration_trace.txt").read_text().replace("0.19", "0.1.9")
    with pytest.raises(InputError, match="not a number"):
        read_trace(text)


def test_missing_run_folder_exits_non_zero(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main(["s11", str(tmp_path / "out.png"), str(tmp_path / "nothing")])
    assert "no spec/ac" in str(stop.value.code)
