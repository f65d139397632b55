# ============================================================================
# test_merge_fingers.py    tests of the finger merge of extracted netlists
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def test_parallel_fingers_become_one_device():
    text, devices, fingers = merge_fingers.merge(CASE.read_text().splitlines())
    assert (devices, fingers) == (3, 5)
    merged = [line for line in text if line.startswith("XM")]
    first = dict(word.split("=") for word in merged[0].split()[6:])
    assert first["m"] == "3"
    assert float(first["ad"]) == pytest.approx((0.475e-12 + 0.19e-12 + 0.475e-12) / 3)
    assert first["w"] == "2.5u"


def test_fingers_on_other_nets_or_sizes_stay_apart():
    text, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    merged = [line.split() for line in text if line.startswith("XM")]
    assert [words[1:5] for words in merged[1:]] == [["b", "g", "s", "vss"], ["d", "g", "s", "vss"]]
    assert all("m=" not in " ".join(words) for words in merged[1:])


def test_wires_and_capacitors_pass_through():
    text, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    assert "C0 d vss 1.5e-15" in text
    assert text[-1] == ".ends"


def test_missing_or_empty_netlist_fails(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    missing = subprocess.run([sys.executable, script, tmp_path / "none.spice", tmp_path / "out"],
                             capture_output=True, text=True)
    assert missing.returncode != 0
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    result = subprocess.run([sys.executable, script, empty, tmp_path / "out"],
                            capture_output=True, text=True)
    assert result.returncode != 0
