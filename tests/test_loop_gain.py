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
SCRIPT = ROOT / "scripts" / "loop_gain.py"
TONES = [10e6, 20e6, 30e6, 40e6, 60e6]
CURRENT_WINDOW = (150e-9, 250e-9)
VOLTAGE_WINDOW = (300e-9, 400e-9)


def loop_phasors(frequency, index, unity, lag_deg, sign, amplifier_pf, loop_pf):
    """Phasors of a transconductance G from node B into node A, break between them.

    With Z_A and Z_B the impedances of the two nodes to ground, the loop gain
    is T = G Z_A Z_B/(Z_A + Z_B), and G is chosen to give the wanted T.
    """
    omega = 2 * math.pi * frequency
    side_a = 1 / (1j * omega * amplifier_pf * 1e-12)
    side_b = 1 / (1j * omega * loop_pf * 1e-12)
    gain = sign * (unity / frequency) * cmath.exp(-1j * math.radians(90 + lag_deg))
    transconductance = gain * (side_a + side_b) / (side_a * side_b)

    injected = 0.3e-6 * cmath.exp(1j * 0.7 * index)
    node = injected / (1 / side_a + 1 / side_b + transconductance)
    current = (-node * (transconductance + 1 / side_a), injected, node, node)

    source = 2e-3 * cmath.exp(1j * 0.5 * index)
    loop_side = -source / (1 + side_a * (transconductance + 1 / side_b))
    voltage = (loop_side / side_b, 0j, loop_side + source, loop_side)
    return current, voltage


def write_loop(path, unity=17e6, lag_deg=30.0, sign=1.0, ramp=0.0,
               amplifier_pf=0.7, loop_pf=1.0, step=0.1e-9):
    """Table of time, i_break, i_injected, v_amplifier, v_loop over both windows."""
    tones = [loop_phasors(frequency, index, unity, lag_deg, sign, amplifier_pf, loop_pf)
             for index, frequency in enumerate(TONES)]
    with open(path, "w", encoding="ascii") as handle:
        for part, (start, stop) in enumerate((CURRENT_WINDOW, VOLTAGE_WINDOW)):
            count = int(round((stop - start) / step))
            for sample in range(count + 1):
                time = start + sample * step
                row = [0.0] * 4
                for frequency, phasors in zip(TONES, tones):
                    rotation = cmath.exp(2j * math.pi * frequency * time)
                    for column in range(4):
                        row[column] += (phasors[part][column] * rotation).real
                row = [value + ramp * (time - start) for value in row]
                handle.write(f"{time:.12e} " + " ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def run(path, tones=TONES, current=CURRENT_WINDOW, voltage=VOLTAGE_WINDOW):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path),
         "--tones", ",".join(f"{tone:g}" for tone in tones),
         "--current-window", ",".join(f"{time:g}" for time in current),
         "--voltage-window", ",".join(f"{time:g}" for time in voltage)],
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
    assert values["loop_gain_low_db"] == pytest.approx(20 * math.log10(1.7), abs=0.05)


def test_twice_the_gain_doubles_the_crossover(tmp_path):
    values = figures(run(write_loop(tmp_path / "loop.txt", unity=34e6)).stdout)
    assert values["loop_unity_mhz"] == pytest.approx(34.0, rel=0.005)
    assert values["phase_margin_deg"] == pytest.approx(60.0, abs=0.5)


def test_side_impedances_do_not_matter(tmp_path):
    # a current injection alone would read these two loops differently
    small = figures(run(write_loop(tmp_path / "small.txt", amplifier_pf=0.1)).stdout)
    large = figures(run(write_loop(tmp_path / "large.txt", amplifier_pf=3.0)).stdout)
    for values in (small, large):
        assert values["loop_unity_mhz"] == pytest.approx(17.0, rel=0.005)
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


def test_settling_ramp_is_taken_off(tmp_path):
    values = figures(run(write_loop(tmp_path / "loop.txt", ramp=2e4)).stdout)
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
        handle.write("4.5e-7 0 nan-ish 0 0\n")
    result = run(path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_window_outside_the_table_fails(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt"), voltage=(500e-9, 600e-9))
    assert result.returncode != 0
    assert "too few" in result.stderr


def test_no_crossover_fails(tmp_path):
    # unity far above the highest tone: |T| > 1 at every tone
    result = run(write_loop(tmp_path / "loop.txt", unity=500e6))
    assert result.returncode != 0
    assert "does not fall through 1" in result.stderr


def test_single_tone_fails(tmp_path):
    result = run(write_loop(tmp_path / "loop.txt"), tones=[10e6])
    assert result.returncode != 0
