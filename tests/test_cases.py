"""The benches' cases: the golden function, the search pattern's coverage of the specification's cases,
and the generated files in tests/cases/ being those the generator writes now."""

import json
import subprocess
import sys
import tempfile
from pathlib import Path

import kompa_cases as kc

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_empty_code_never_matches():
    m = kc.Macro()
    for w in range(16):
        m.write(w, 0, valid=False)
    for key in range(1 << 12):
        assert m.search(key) == 0


def test_count_then_data():
    m = kc.Macro()
    m.write(3, 0x00F)
    m.write(5, 0x007)
    assert m.search(0x007) == 1 << 5
    assert m.search(0x00F) == 1 << 3
    assert m.search(0x017) == 0            # same count as 0x00F, other data


def test_flags_hold_through_writes_and_idle():
    cycles = [("W", 0, 0x123, 1), ("S", 0x123), ("W", 1, 0x456, 1), ("I",)]
    exp = kc.expected(cycles)
    assert [e[0] for e in exp] == [0, 1, 1, 1]


def test_search_pattern_covers_the_specification():
    cycles, _, _, seed = kc.search_pattern()
    fill = cycles[:17]
    assert {c[1] for c in fill if c[0] == "W"} == set(range(16))
    m = kc.Macro()
    for c in fill:
        m.step(c)
    empties = [w for w in range(16) if m.code[w] == kc.EMPTY]
    assert len(empties) >= 2
    searches = [c[1] for c in cycles if c[0] == "S"]
    assert len(searches) >= 32
    stored = {m.data[w] for w in range(16) if m.code[w] != kc.EMPTY}
    assert stored <= set(searches)
    assert 0 in searches and 0xFFF in searches
    counts = {m.code[w] for w in range(16)}
    assert any(kc.popcount(k) not in counts for k in searches)          # a count no word has
    assert any(k not in stored and any(kc.popcount(k) == kc.popcount(v) for v in stored) for k in searches)
    # back-to-back keys of different counts; a search right after a VALID=0 write; flags hold and clear
    assert any(cycles[i][0] == cycles[i + 1][0] == "S" and kc.popcount(cycles[i][1]) != kc.popcount(cycles[i + 1][1])
               for i in range(len(cycles) - 1))
    assert any(cycles[i][0] == "W" and cycles[i][3] == 0 and cycles[i + 1][0] == "S" for i in range(len(cycles) - 1))
    exp = kc.expected(cycles)
    assert any(c[0] == "S" and exp[i][0] and cycles[i + 1][0] == "W" and cycles[i + 2][0] == "I"
               for i, c in enumerate(cycles[:-2]))
    assert any(c[0] == "S" and exp[i][0] and cycles[i + 1][0] == "S" and not exp[i + 1][0]
               for i, c in enumerate(cycles[:-1]))


def test_generated_cases_are_current():
    with tempfile.TemporaryDirectory() as tmp:
        gen = (ROOT / "scripts" / "gen_cases.py").read_text().replace(
            'OUT = Path(__file__).resolve().parent.parent / "tests" / "cases"', f'OUT = Path("{tmp}")')
        script = Path(tmp) / "gen.py"
        script.write_text(gen)
        subprocess.run([sys.executable, str(script)], check=True, cwd=ROOT / "scripts",
                       env={"PYTHONPATH": str(ROOT / "scripts")})
        for f in sorted(Path(tmp).glob("*")):
            if f.name == "gen.py":
                continue
            assert (CASES / f.name).read_text() == f.read_text(), f"{f.name} is stale: run make cases"


def test_expected_files_parse():
    for f in CASES.glob("*.json"):
        info = json.loads(f.read_text())
        assert info["cycles"], f.name


def test_search_preload_is_the_complement_of_each_first_write():
    """Design review D15: the .ic preload differs from each word's first write in all 16 bits, and across the
    pattern every parameter bit of the array is written both ways (1 over 0 and 0 over 1)."""
    cycles, words, codes, _ = kc.search_pattern()
    first = {}
    for c in cycles:
        if c[0] == "W":
            first.setdefault(c[1], c)
    assert set(first) == set(range(16))
    for w, c in first.items():
        code = kc.popcount(c[2]) if c[3] else kc.EMPTY
        assert words[w] ^ c[2] == 0xFFF and codes[w] ^ code == 0xF, w
    m = kc.Macro(words, codes)
    ways = {(j, to): False for j in range(kc.PBITS) for to in (0, 1)}
    for c in cycles:
        if c[0] == "W":
            before = m.code[c[1]]
            m.write(c[1], c[2], c[3])
            for j in range(kc.PBITS):
                if (before >> j & 1) != (m.code[c[1]] >> j & 1):
                    ways[(j, m.code[c[1]] >> j & 1)] = True
        else:
            m.step(c)
    assert all(ways.values()), ways
