# ============================================================================
# test_decoder_cosim.py    decoder RTL through ngspice d_cosim bridges
# ============================================================================

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_cosim_readings_match(tmp_path):
    image = ROOT / "build" / "logic" / "decoder_cosim.vvp"
    assert image.exists(), "run make logic first"
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", str(ROOT / "benches" / "decoder_cosim_check.sp")],
                            cwd=tmp_path, env=environment, capture_output=True, text=True,
                            timeout=300, check=False)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^mismatches = (\S+)", result.stdout, re.MULTILINE)
    assert found, result.stdout
    assert float(found[-1]) == 0
