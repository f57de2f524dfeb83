"""The generated SPICE files are those their generators write now (scripts/gen/all.py)."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts" / "gen"))
from all import GENERATORS  # noqa: E402


def test_generated_files_are_current():
    with tempfile.TemporaryDirectory() as tmp:
        for sub in ("spice", "benches/blocks"):
            (Path(tmp) / sub).mkdir(parents=True)
        subprocess.run([sys.executable, str(ROOT / "scripts" / "gen" / "all.py")], check=True,
                       env=dict(os.environ, KOMPA_ROOT=tmp))
        for out in GENERATORS.values():
            assert (Path(tmp) / out).read_text() == (ROOT / out).read_text(), f"{out} is stale: run make gen"
