import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_noise_case_matches_its_generator(tmp_path):
    script = ROOT / "tests" / "cases" / "make_noise_known.py"
    copy = tmp_path / "make_noise_known.py"
    copy.write_text(script.read_text())
    subprocess.run([sys.executable, str(copy)], check=True)

    made = tmp_path / "noise_known"
    committed = ROOT / "tests" / "cases" / "noise_known"
    names = sorted(path.name for path in committed.iterdir())
    assert names == sorted(path.name for path in made.iterdir())
    for name in names:
        assert (made / name).read_bytes() == (committed / name).read_bytes(), name
