#!/usr/bin/env python3
# ============================================================================
# loop_gain.py    amplitude-loop gain from a multi-tone injection
# ============================================================================
"""Loop gain and phase margin from a current injected into a broken loop.

The table holds one line per time point, ``time amplifier injected``: the
current that the loop returns into the injection node and the current that
the bench injects there, sampled at a fixed step over a window that holds a
whole number of periods of every tone. At each tone the loop gain is
T = -A/(A + I), with A and I the phasors of the two currents, because A + I
is the current that enters the rest of the loop. The tones are fitted to
each current by least squares together with a straight line. The crossover
is found by
interpolating log |T| against log f between the two tones around it.
"""

import argparse
import cmath
import math
import sys


class LoopGainError(ValueError):
    """The table is missing, unreadable or shows no crossover."""


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_table(path, start=0.0):
    """Times and the two currents from start on, in file order."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopGainError(f"{path}: {error}") from error

    times, returned, injected = [], [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise LoopGainError(f"{path}:{number}: expected 'time amplifier injected'")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoopGainError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise LoopGainError(f"{path}:{number}: value not finite")
        if values[0] < start:
            continue
        times.append(values[0])
        returned.append(values[1])
        injected.append(values[2])

    if len(times) < 16:
        raise LoopGainError(f"{path}: {len(times)} samples, too few for a window")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LoopGainError(f"{path}: time does not increase")
    return times, returned, injected


# ----------------------------------------------------------------------------
# Phasors and loop gain
# ----------------------------------------------------------------------------

def solve(matrix, vector):
    """Solution of a small dense linear system, Gaussian elimination."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise LoopGainError("the tones cannot be separated over this window")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def phasors(times, values, tones):
    """Complex amplitude of each tone, fitted together with a straight line.

    The line takes what is left of the lock's settling, which would otherwise
    leak into the low tones.
    """
    origin, width = times[0], times[-1] - times[0]
    basis_count = 2 + 2 * len(tones)
    normal = [[0.0] * basis_count for _ in range(basis_count)]
    right = [0.0] * basis_count
    for time, value in zip(times, values):
        basis = [1.0, (time - origin) / width]
        for frequency in tones:
            angle = 2 * math.pi * frequency * time
            basis += [math.cos(angle), math.sin(angle)]
        for row in range(basis_count):
            right[row] += basis[row] * value
            for column in range(row, basis_count):
                normal[row][column] += basis[row] * basis[column]
    for row in range(basis_count):
        for column in range(row):
            normal[row][column] = normal[column][row]
    weights = solve(normal, right)
    return [complex(weights[2 + 2 * index], -weights[3 + 2 * index])
            for index in range(len(tones))]


def loop_gains(times, returned, injected, tones):
    """Loop gain at each tone, in ascending frequency."""
    tones = sorted(tones)
    amplifier = phasors(times, returned, tones)
    injection = phasors(times, injected, tones)
    gains = []
    for frequency, returned_tone, injected_tone in zip(tones, amplifier, injection):
        load = returned_tone + injected_tone
        if abs(load) == 0:
            raise LoopGainError(f"no injected signal at {frequency:g} Hz")
        gains.append((frequency, -returned_tone / load))
    return gains


def crossover(gains):
    """Unity-gain frequency and phase margin, from the first fall through 1."""
    for (low_f, low_t), (high_f, high_t) in zip(gains, gains[1:]):
        if abs(low_t) >= 1 > abs(high_t):
            fraction = math.log(abs(low_t)) / (math.log(abs(low_t)) - math.log(abs(high_t)))
            unity = math.exp(math.log(low_f) + fraction * (math.log(high_f) - math.log(low_f)))
            low_phase = math.degrees(cmath.phase(low_t))
            high_phase = low_phase + math.degrees(cmath.phase(high_t / low_t))
            phase = low_phase + fraction * (high_phase - low_phase)
            margin = 180 + phase
            while margin > 180:
                margin -= 360
            return unity, margin
    raise LoopGainError("the loop gain does not fall through 1 between the tones")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="time, returned and injected current")
    parser.add_argument("--start", type=float, default=0.0,
                        help="start of the window in seconds")
    parser.add_argument("--tones", required=True,
                        help="comma-separated injection frequencies in Hz")
    arguments = parser.parse_args(argv)

    try:
        tones = [float(tone) for tone in arguments.tones.split(",")]
        if len(tones) < 2 or any(tone <= 0 for tone in tones):
            raise LoopGainError("at least two positive tones are needed")
        times, returned, injected = read_table(arguments.table, arguments.start)
        gains = loop_gains(times, returned, injected, tones)
        unity, margin = crossover(gains)
    except (LoopGainError, ValueError) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    for frequency, gain in gains:
        print(f"# {frequency/1e6:7.2f} MHz  |T| {20*math.log10(abs(gain)):7.2f} dB"
              f"  phase {math.degrees(cmath.phase(gain)):8.2f} deg")
    print(f"loop_gain_low_db = {20*math.log10(abs(gains[0][1])):.3f}")
    print(f"loop_unity_mhz = {unity/1e6:.3f}")
    print(f"phase_margin_deg = {margin:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
