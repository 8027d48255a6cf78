"""tools/merge_parallel.py on a small extracted netlist."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def merged(tmp_path):
    target = tmp_path / "merged.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "merge_parallel.py"),
                    str(ROOT / "tests" / "cases" / "extracted_fingers.spice"), str(target)], check=True)
    return target.read_text().splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_fingers_merge_with_their_junction_areas(tmp_path):
    found = devices(merged(tmp_path))
    # X1 is X0 flipped: its drain area is X0's source area
    finger = found["X0"].split()
    assert finger[1:5] == ["d", "g", "s", "vss"] or finger[1:5] == ["s", "g", "d", "vss"]
    assert "m=2" in finger and "mult=2" in finger
    params = dict(word.split("=") for word in finger if "=" in word)
    assert float(params["ad"]) + float(params["as"]) == 3.5
    assert "X1" not in found


def test_other_sizes_stay_apart_and_dummies_go(tmp_path):
    found = devices(merged(tmp_path))
    assert "X3" in found and "m=" not in found["X3"] and "mult=" not in found["X3"]
    assert "X2" not in found and "X6" not in found


def test_mim_units_merge_with_mult(tmp_path):
    mim = devices(merged(tmp_path))["X4"].split()
    assert mim[1:3] == ["top", "bottom"]
    assert "mult=2" in mim and "m=2" in mim


def test_resistors_and_wiring_are_kept(tmp_path):
    lines = merged(tmp_path)
    assert any(line.startswith("X7 s mid vss") for line in lines)
    assert sum(line.startswith("Cw") for line in lines) == 2
    assert lines[-1].startswith(".ends")
