"""Every block bench under benches/blocks/ at tt: the deck decides and prints BLOCK PASS or BLOCK FAIL."""

import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches" / "blocks").glob("*_tb.sp"))


def test_there_are_block_benches():
    assert len(DECKS) >= 10


@pytest.mark.parametrize("deck", DECKS, ids=[d.stem for d in DECKS])
def test_block_bench(deck):
    run = subprocess.run([str(ROOT / "scripts" / "runblock"), str(deck), "tt"], capture_output=True, text=True,
                         timeout=900)
    out = run.stdout + run.stderr
    lines = [l.strip() for l in out.splitlines()]
    assert run.returncode == 0, out[-3000:]
    assert "BLOCK PASS" in lines and "BLOCK FAIL" not in lines, out[-3000:]
