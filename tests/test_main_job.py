"""The README's main job, `make tone`, shortened to 48 clocks at fixed codes."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SHORT = ["CORNER=tt", "TONE_SETTLE=16", "TONE_WINDOW=32"]


def make_tone(*settings):
    return subprocess.run(["make", "tone", *SHORT, *settings], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=900)


def test_main_job_ends_with_its_plot(tmp_path):
    plot = tmp_path / "tone.png"
    result = make_tone("TONE_ARGS=--codes 135 21", f"TONE_PLOT={plot}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "recovered amplitude" in result.stdout
    assert plot.stat().st_size > 10000


def test_main_job_fails_when_the_run_fails(tmp_path):
    plot = tmp_path / "tone.png"
    result = make_tone("TONE_ARGS=--codes 600 0", f"TONE_PLOT={plot}")
    assert result.returncode != 0
    assert "gave no tone figure" in result.stderr
    assert not plot.exists()
