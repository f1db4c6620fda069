import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILES = ["classes.txt", "noise1.txt", "noise2.txt", "output.raw", "params.txt", "sampled.raw"]


def test_noise_case_generator_repeats(tmp_path):
    # the noise tests read this folder from the generator at every run, so two runs must agree
    script = ROOT / "tests" / "cases" / "make_noise_known.py"
    made = []
    for name in ("first", "second"):
        folder = tmp_path / name
        subprocess.run([sys.executable, str(script), str(folder)], check=True)
        assert sorted(path.name for path in folder.iterdir()) == FILES
        made.append(folder)
    for name in FILES:
        assert (made[0] / name).read_bytes() == (made[1] / name).read_bytes(), name


def test_noise_case_generator_needs_a_folder():
    script = ROOT / "tests" / "cases" / "make_noise_known.py"
    result = subprocess.run([sys.executable, str(script)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
