# ============================================================================
# test_phase_error.py    known answers and bad input for phase_error.py
# ============================================================================

import cmath
import math
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import phase_error  # noqa: E402

SCRIPT = ROOT / "scripts" / "phase_error.py"
STEP = 360.0 / 64


def gains_with(phase_offsets=None, level_offsets=None, gain=0.8, start=37.0):
    """Ideal 64-state gains with per-state phase (deg) and level (dB) offsets."""
    phase_offsets = phase_offsets or {}
    level_offsets = level_offsets or {}
    gains = []
    for state in range(64):
        phase = start + state * STEP + phase_offsets.get(state, 0.0)
        magnitude = gain * 10 ** (level_offsets.get(state, 0.0) / 20)
        gains.append(cmath.rect(magnitude, math.radians(phase)))
    return gains


def write_table(path, gains, order=None):
    order = order if order is not None else range(len(gains))
    with open(path, "w", encoding="ascii") as handle:
        for state in order:
            handle.write(f"{state} {gains[state].real:.12e} {gains[state].imag:.12e}\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path)],
                          capture_output=True, text=True, check=False)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_ideal_steps_give_zero():
    result = phase_error.figures(gains_with())
    assert result["rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["peak_phase_error_deg"] == pytest.approx(0.0, abs=1e-9)
    assert result["rms_amplitude_error_db"] == pytest.approx(0.0, abs=1e-9)


def test_mean_gain_is_absolute():
    assert phase_error.figures(gains_with(gain=0.8))["mean_gain_db"] == pytest.approx(
        20 * math.log10(0.8), abs=1e-9)
    levels = {state: (1.0 if state % 2 else -1.0) for state in range(64)}
    assert phase_error.figures(gains_with(gain=0.5, level_offsets=levels))["mean_gain_db"] == \
        pytest.approx(20 * math.log10(0.5), abs=1e-9)


def test_alternating_errors():
    phases = {state: (1.0 if state % 2 else -1.0) for state in range(64)}
    levels = {state: (0.5 if state % 2 else -0.5) for state in range(64)}
    result = phase_error.figures(gains_with(phases, levels))
    assert result["rms_phase_error_deg"] == pytest.approx(1.0, rel=1e-6)
    assert result["peak_phase_error_deg"] == pytest.approx(1.0, rel=1e-6)
    assert result["rms_amplitude_error_db"] == pytest.approx(0.5, rel=1e-6)


def test_mean_offset_is_removed():
    phases = {state: 4.0 for state in range(1, 64)}
    result = phase_error.figures(gains_with(phases))
    # state 0 alone sits 4 degrees below the other 63
    mean = 4.0 * 63 / 64
    expected = math.sqrt(((0 - mean) ** 2 + 63 * (4.0 - mean) ** 2) / 64)
    assert result["rms_phase_error_deg"] == pytest.approx(expected, rel=1e-6)
    assert result["peak_phase_error_deg"] == pytest.approx(mean, rel=1e-6)


def test_single_state_error_stays_on_its_state(tmp_path):
    gains = gains_with({5: 3.0})
    order = list(range(64))[::-1]
    errors = phase_error.phase_errors(phase_error.read_gains(
        write_table(tmp_path / "gains.txt", gains, order)))
    assert max(range(64), key=lambda state: errors[state]) == 5
    assert errors[5] == pytest.approx(3.0 - 3.0 / 64, rel=1e-6)
    assert errors[4] == pytest.approx(-3.0 / 64, rel=1e-6)


def test_step_direction():
    # the states turning the wrong way must read as a large error
    reversed_gains = [cmath.rect(1.0, math.radians(-state * STEP)) for state in range(64)]
    assert phase_error.figures(reversed_gains)["rms_phase_error_deg"] > 50.0


def test_errors_across_the_wrap():
    phases = {state: (179.0 if state % 2 else -179.0) for state in range(1, 64)}
    phases[0] = 180.0
    result = phase_error.figures(gains_with(phases))
    assert result["rms_phase_error_deg"] < 1.1


# ----------------------------------------------------------------------------
# Worst value in both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(2.0, -3.0), (-3.0, 2.0), (3.0, -2.0), (-2.0, 3.0)])
def test_peak_takes_largest_magnitude(first, second):
    gains = gains_with({10: first, 40: second})
    mean = (first + second) / 64
    expected = max(abs(first - mean), abs(second - mean))
    assert phase_error.figures(gains)["peak_phase_error_deg"] == pytest.approx(expected, rel=1e-6)


# ----------------------------------------------------------------------------
# Command line and bad input
# ----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path):
    levels = {state: (0.5 if state % 2 else -0.5) for state in range(64)}
    result = run(write_table(tmp_path / "gains.txt", gains_with(level_offsets=levels)))
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["rms_phase_error_deg"]) == pytest.approx(0.0, abs=1e-3)
    assert float(lines["rms_amplitude_error_db"]) == pytest.approx(0.5, rel=1e-3)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "rms_phase_error_deg" not in result.stdout


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1],
    lambda lines: lines + [lines[3]],
    lambda lines: lines[:7] + ["7 0.5"] + lines[8:],
    lambda lines: lines[:7] + ["7 abc 0.1"] + lines[8:],
    lambda lines: lines[:7] + ["7 nan 0.1"] + lines[8:],
    lambda lines: lines[:7] + ["7 0 0"] + lines[8:],
    lambda lines: [f"{int(line.split()[0]) + 1} {' '.join(line.split()[1:])}" for line in lines],
    lambda lines: [],
])
def test_damaged_table_fails(tmp_path, damage):
    path = write_table(tmp_path / "gains.txt", gains_with())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(damage(lines)) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "rms_phase_error_deg" not in result.stdout


# ----------------------------------------------------------------------------
# Decoder-driven subsets
# ----------------------------------------------------------------------------

def run_with(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, check=False)


def test_octant_subset_known_answer(tmp_path):
    gains = gains_with({16: 2.0, 48: -2.0})
    path = write_table(tmp_path / "octants.txt", gains, range(0, 64, 8))
    result = run_with(path, "--step", "8", "--function")
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["worst_state_error_deg"]) == pytest.approx(2.0, rel=1e-3)
    assert int(lines["states_measured"]) == 8


def test_octant_subset_rejects_other_states(tmp_path):
    path = write_table(tmp_path / "octants.txt", gains_with(), [0, 8, 16, 24, 32, 40, 48, 57])
    assert run_with(path, "--step", "8", "--function").returncode != 0


def test_full_table_is_not_a_subset(tmp_path):
    path = write_table(tmp_path / "gains.txt", gains_with())
    assert run_with(path, "--step", "8").returncode != 0
