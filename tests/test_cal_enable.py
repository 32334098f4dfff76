"""Calibration enable sequences in Icarus"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).parents[1]


def test_cal_enable_sequences(tmp_path):
    image = tmp_path / "cal_enable"
    print("compiling the calibration logic and its enable testbench")
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "cal_enable_tb",
                    str(ROOT / "logic/cal_search.sv"), str(ROOT / "tests/logic/cal_enable_tb.sv")], check=True)
    print("running the testbench")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    summary = re.search(r"^(\d+) passed, (\d+) failed$", run.stdout, re.M)
    assert run.returncode == 0 and summary, "testbench gave no summary"
    assert int(summary[2]) == 0 and int(summary[1]) == 10
