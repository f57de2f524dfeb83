"""The whole sign-off run: signoff judges every row; this test only reads its verdict and report.

The run must end SIGNOFF OPEN or SIGNOFF PASS (all that failed is on the pending list), and the first
milestone's row search_typical must be met."""

import json
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_signoff_run():
    run = subprocess.run(["signoff", "run", "signoff/kompa.toml"], cwd=ROOT, capture_output=True, text=True,
                         timeout=100 * 60)
    out = run.stdout + run.stderr
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "signoff_run.log").write_text(out)
    print(out[-6000:])
    last = [l for l in out.splitlines() if l.strip()][-1]
    assert run.returncode == 0, out[-6000:]
    assert last.startswith("SIGNOFF OPEN") or last.startswith("SIGNOFF PASS"), last
    report = json.loads((ROOT / "build" / "signoff" / "kompa" / "report.json").read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    row = [item for name, item in items.items() if name.split("/")[0] == "search_typical"]
    assert row, sorted(items)
    assert all(item["status"] == "pass" for item in row), row
