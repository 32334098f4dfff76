"""Reset release against the reference logic in Icarus"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).parents[1]


def test_reset_release_unchanged(tmp_path):
    image = tmp_path / "reset_release"
    print("compiling the calibration logic, its reference copy and the comparison testbench")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_release_compare_tb",
                    str(ROOT / "logic/cal_search.sv"), str(ROOT / "tests/cases/cal_search_reference.sv"),
                    str(ROOT / "tests/logic/reset_release_compare_tb.sv")], check=True)
    print("running 400 reset-release calibrations on both")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    finished = re.search(r"^(\d+) calibrations ended with DONE", run.stdout, re.M)
    assert run.returncode == 0 and summary and finished, "testbench gave no summary"
    assert int(summary[2]) == 0 and int(summary[1]) == 400
    assert int(finished[1]) == 400
