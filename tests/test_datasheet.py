import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "datasheet.py"


def test_run_without_model_records_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "no model.json" in done.stderr
    assert not list(tmp_path.glob("*.png"))
