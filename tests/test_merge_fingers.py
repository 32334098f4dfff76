"""Finger merge of extracted netlists"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402

EXTRACTED = """* cell, extracted by Magic
.subckt cell A G S VSS
X0 A G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 S G A VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 A G S VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.13u pre_layout=0
X3 A S G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 A G cap_cmim l=5u w=5u
Cw0 A VSS 1.5f
.ends cell
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line[:1] == "X" and "mos" in line]


def test_parallel_fingers_become_one_device(tmp_path):
    source, target = tmp_path / "cell.spice", tmp_path / "merged.spice"
    source.write_text(EXTRACTED)
    print("merging a four-device cell")
    merge_fingers.main(str(source), str(target))
    text = target.read_text()
    merged = devices(text)
    assert len(merged) == 3
    first = dict(word.split("=") for word in merged[0][6:])
    assert merged[0][:6] == ["X0", "A", "G", "S", "VSS", "sg13_lv_nmos"]
    assert first["m"] == "2" and first["w"] == "2u" and first["ng"] == "1"
    # X1 is written source first, so its drain area adds to the source side
    assert first["ad"] == "0.38p" and first["as"] == "0.53p"
    assert "cap_cmim" in text and "Cw0 A VSS 1.5f" in text
    assert text.splitlines()[0].startswith("* Written by scripts/merge_fingers.py")


def test_device_without_areas_is_refused(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text(EXTRACTED.replace(" ad=0.38p pd=2.38u as=0.68p ps=4.68u", ""))
    with pytest.raises(ValueError):
        merge_fingers.main(str(source), str(tmp_path / "merged.spice"))


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A B\nR0 A B 1k\n.ends empty\n")
    run = subprocess.run([sys.executable, str(ROOT / "scripts/merge_fingers.py"), str(source),
                          str(tmp_path / "merged.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "no MOS device" in run.stderr
