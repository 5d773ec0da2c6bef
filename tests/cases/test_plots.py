# ==============================================================================
# test_plots.py -- datasheet plot script on a missing run
# ==============================================================================

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def test_missing_run_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "plots.py"),
                           str(tmp_path / "no-run"), str(tmp_path / "plots")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert not (tmp_path / "plots").exists()
