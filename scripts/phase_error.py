#!/usr/bin/env python3
# ============================================================================
# phase_error.py    RMS phase and amplitude error of the 64 states
# ============================================================================
"""Phase and amplitude error of a 6-bit phase shifter from its complex gains.

The input holds one line per state, ``state real imag``, for states 0 to 63,
or for every step-th state from 0 when only some were measured. State k is
meant to shift the phase by k x 5.625 degrees. The phase error of
a state is its phase against state 0 less the ideal step, with the mean over
all states removed. The amplitude error of a state is its gain in dB less the
mean gain in dB.
"""

import argparse
import math
import sys

STATES = 64
STEP_DEG = 360.0 / STATES


class GainError(ValueError):
    """The gain table is missing, incomplete or unreadable."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_gains(path, step=1):
    """Gains of states 0, step, 2 step, ... in state order."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise GainError(f"{path}: {error}") from error

    gains = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise GainError(f"{path}:{number}: expected 'state real imag'")
        try:
            state = int(float(fields[0]))
            value = complex(float(fields[1]), float(fields[2]))
        except ValueError as error:
            raise GainError(f"{path}:{number}: {error}") from error
        if float(fields[0]) != state or not 0 <= state < STATES:
            raise GainError(f"{path}:{number}: state {fields[0]} out of range")
        if state in gains:
            raise GainError(f"{path}:{number}: state {state} repeated")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)) or value == 0:
            raise GainError(f"{path}:{number}: gain {fields[1]} {fields[2]} unusable")
        gains[state] = value

    expected = list(range(0, STATES, step))
    missing = [state for state in expected if state not in gains]
    extra = sorted(set(gains) - set(expected))
    if missing:
        raise GainError(f"{path}: states missing: {missing[:8]}")
    if extra:
        raise GainError(f"{path}: states not expected: {extra[:8]}")
    return [(state, gains[state]) for state in expected]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def wrap_deg(angle):
    """Angle folded into (-180, 180]."""
    folded = math.fmod(angle + 180.0, 360.0)
    if folded <= 0.0:
        folded += 360.0
    return folded - 180.0


def as_states(gains):
    """(state, gain) pairs from a plain list of all 64 gains or from pairs."""
    pairs = list(gains)
    if pairs and not isinstance(pairs[0], tuple):
        if len(pairs) != STATES:
            raise GainError(f"expected {STATES} gains, got {len(pairs)}")
        pairs = list(enumerate(pairs))
    if not pairs or pairs[0][0] != 0:
        raise GainError("state 0 is the phase reference and must be present")
    return pairs


def phase_errors(gains):
    """Per-state phase error in degrees, mean removed."""
    pairs = as_states(gains)
    reference = math.degrees(math.atan2(pairs[0][1].imag, pairs[0][1].real))
    raw = []
    for state, gain in pairs:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        raw.append(wrap_deg(phase - reference - state * STEP_DEG))

    # Centre on the mean direction first, so errors near +-180 cannot cancel,
    # then take the plain mean of what is left.
    centre = math.degrees(math.atan2(sum(math.sin(math.radians(e)) for e in raw),
                                     sum(math.cos(math.radians(e)) for e in raw)))
    centred = [wrap_deg(error - centre) for error in raw]
    mean = centre + sum(centred) / len(centred)
    return [wrap_deg(error - mean) for error in raw]


def amplitude_errors(gains):
    """Per-state gain in dB less the mean gain in dB."""
    levels = [20.0 * math.log10(abs(gain)) for _, gain in as_states(gains)]
    mean = sum(levels) / len(levels)
    return [level - mean for level in levels]


def rms(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def worst(values):
    """Largest magnitude, whatever its sign or position."""
    return max(abs(value) for value in values)


def mean_gain_db(gains):
    """Mean gain of the states in dB, so that a dead stage shows."""
    levels = [20.0 * math.log10(abs(gain)) for _, gain in as_states(gains)]
    return sum(levels) / len(levels)


def figures(gains):
    phases = phase_errors(gains)
    amplitudes = amplitude_errors(gains)
    return {
        "rms_phase_error_deg": rms(phases),
        "peak_phase_error_deg": worst(phases),
        "rms_amplitude_error_db": rms(amplitudes),
        "mean_gain_db": mean_gain_db(gains),
    }


def function_figures(gains):
    """Figures of states loaded through the decoder and read in transient."""
    phases = phase_errors(gains)
    return {
        "worst_state_error_deg": worst(phases),
        "rms_state_error_deg": rms(phases),
        "states_measured": len(phases),
    }


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gains", help="file of 'state real imag' lines")
    parser.add_argument("--step", type=int, default=1, choices=(1, 2, 4, 8, 16),
                        help="states present are 0, step, 2 step, ...")
    parser.add_argument("--function", action="store_true",
                        help="print the figures of a decoder-driven transient")
    parser.add_argument("--table", action="store_true",
                        help="also print the per-state errors")
    args = parser.parse_args(argv)

    try:
        gains = read_gains(args.gains, args.step)
    except GainError as error:
        print(f"phase_error: {error}", file=sys.stderr)
        return 1

    if args.table:
        phases = phase_errors(gains)
        amplitudes = amplitude_errors(gains)
        print("state  phase_error_deg  amplitude_error_db")
        for (state, _), phase, amplitude in zip(gains, phases, amplitudes):
            print(f"{state:5d}  {phase:15.3f}  {amplitude:18.3f}")

    results = function_figures(gains) if args.function else figures(gains)
    for name, value in results.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
