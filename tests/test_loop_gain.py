# ============================================================================
# test_loop_gain.py    known answers and bad input for loop_gain.py
# ============================================================================

import cmath
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import loop_gain  # noqa: E402

SCRIPT = ROOT / "scripts" / "loop_gain.py"
TONES = [5e6, 10e6, 15e6, 20e6, 25e6, 35e6, 50e6]


def write_loop(path, unity=17e6, lag_deg=30.0, sign=1.0, ramp=0.0, window=200e-9, step=0.1e-9):
    """Currents of a loop T = sign (unity/f) exp(-j(90 + lag)), one line a sample."""
    phasors = []
    for index, frequency in enumerate(TONES):
        gain = sign * (unity / frequency) * cmath.exp(-1j * math.radians(90 + lag_deg))
        load = 0.3e-6 * cmath.exp(1j * 0.7 * index)
        returned = -gain * load
        phasors.append((frequency, returned, load - returned))

    count = int(round(window / step))
    with open(path, "w", encoding="ascii") as handle:
        for sample in range(count + 1):
            time = 150e-9 + sample * step
            returned = injected = 0.0
            for frequency, amplifier, injection in phasors:
                rotation = cmath.exp(2j * math.pi * frequency * time)
                returned += (amplifier * rotation).real
                injected += (injection * rotation).real
            returned += ramp * (time - 150e-9)
            handle.write(f"{time:.12e} {returned:.12e} {injected:.12e}\n")
    return path


def run(path, tones=TONES):
    text = ",".join(f"{tone:g}" for tone in tones)
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--tones", text],
                          capture_output=True, text=True, check=False)


def figures(output):
    values = {}
    for line in output.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_integrator_with_lag(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt"))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["loop_unity_mhz"] == pytest.approx(17.0, rel=0.005)
    assert values["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)
    assert values["loop_gain_low_db"] == pytest.approx(20 * math.log10(17 / 5), abs=0.05)


def test_twice_the_gain_doubles_the_crossover(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt", unity=34e6))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["loop_unity_mhz"] == pytest.approx(34.0, rel=0.005)
    assert values["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)


def test_positive_feedback_has_negative_margin(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt", sign=-1.0))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["phase_margin_deg"] == pytest.approx(-120.0, abs=0.5)


def test_smaller_lag_gives_larger_margin(tmp_path):
    slow = figures(run(write_loop(tmp_path / "slow.txt", lag_deg=40.0)).stdout)
    fast = figures(run(write_loop(tmp_path / "fast.txt", lag_deg=20.0)).stdout)
    assert slow["phase_margin_deg"] == pytest.approx(50.0, abs=0.5)
    assert fast["phase_margin_deg"] == pytest.approx(70.0, abs=0.5)


def test_window_start_drops_the_early_samples(tmp_path):
    path = write_loop(tmp_path / "loop.txt")
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    early = tmp_path / "early.txt"
    early.write_text("1e-9 5e-6 -5e-6\n2e-9 -5e-6 5e-6\n" + "\n".join(lines) + "\n",
                     encoding="ascii")
    text = ",".join(f"{tone:g}" for tone in TONES)
    result = subprocess.run([sys.executable, str(SCRIPT), str(early), "--tones", text,
                             "--start", "150e-9"], capture_output=True, text=True, check=False)
    assert figures(result.stdout) == figures(run(path).stdout)


def test_settling_ramp_is_taken_off(tmp_path):
    # a returned current that still ramps by 2 uA over the window
    result = run(write_loop(tmp_path / "loop.txt", ramp=1e4))
    values = figures(result.stdout)
    assert values["loop_unity_mhz"] == pytest.approx(17.0, rel=0.005)
    assert values["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)


def test_tone_order_does_not_matter(tmp_path):
    path = write_loop(tmp_path / "loop.txt")
    ascending = figures(run(path).stdout)
    descending = figures(run(path, tones=list(reversed(TONES))).stdout)
    assert ascending == descending


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_garbled_line_fails(tmp_path):
    path = write_loop(tmp_path / "loop.txt")
    with open(path, "a", encoding="ascii") as handle:
        handle.write("4.0e-7 nan-ish 1.0\n")
    result = run(path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_short_table_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1e-9 0 0\n2e-9 0 0\n", encoding="ascii")
    assert run(path).returncode != 0


def test_no_crossover_fails(tmp_path):
    # unity far above the highest tone: |T| > 1 at every tone
    result = run(write_loop(tmp_path / "loop.txt", unity=500e6))
    assert result.returncode != 0
    assert "does not fall through 1" in result.stderr


def test_single_tone_fails(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt"), tones=[5e6])
    assert result.returncode != 0
