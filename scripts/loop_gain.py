#!/usr/bin/env python3
# ============================================================================
# loop_gain.py    amplitude-loop gain from a multi-tone injection
# ============================================================================
"""Loop gain and phase margin of a broken loop by double injection.

The table holds one line per time point at a fixed step: time, the current
through the break, the current injected into the loop side of the break, and
the voltages on the amplifier side and the loop side. Tones of current are
injected over one window and tones of voltage, in series with the break, over
a later one, and each window holds a whole number of periods of every tone.
With A and B the phasors on the amplifier and loop sides,
Ti = -I_break/(I_break + I_injected) and Tv = -V_A/V_B, and the loop gain is
T = (Ti Tv - 1)/(Ti + Tv + 2) (Middlebrook), which holds whatever the
impedances on the two sides. The tones are fitted to each signal by least
squares together with a straight line, which takes what is left of the
lock's settling. The crossover is found by interpolating log |T| against
log f between the two tones around it.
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

def read_table(path):
    """Columns of the table: time, break current, injected current, V_A, V_B."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise LoopGainError(f"{path}: {error}") from error

    columns = [[] for _ in range(5)]
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 5:
            raise LoopGainError(f"{path}:{number}: expected 'time i_break i_injected v_amplifier v_loop'")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise LoopGainError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise LoopGainError(f"{path}:{number}: value not finite")
        for column, value in zip(columns, values):
            column.append(value)

    times = columns[0]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise LoopGainError(f"{path}: time does not increase")
    return columns


def window(columns, start, stop):
    """The rows with start <= time <= stop."""
    chosen = [index for index, time in enumerate(columns[0]) if start <= time <= stop]
    if len(chosen) < 16:
        raise LoopGainError(f"{len(chosen)} samples from {start:g} to {stop:g} s, too few for a window")
    return [[column[index] for index in chosen] for column in columns]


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


def loop_gains(current_window, voltage_window, tones):
    """Loop gain at each tone, in ascending frequency."""
    tones = sorted(tones)
    times, broken, injected, _, _ = current_window
    through = phasors(times, broken, tones)
    injection = phasors(times, injected, tones)
    times, _, _, amplifier_side, loop_side = voltage_window
    returned = phasors(times, amplifier_side, tones)
    forward = phasors(times, loop_side, tones)

    gains = []
    for index, frequency in enumerate(tones):
        load = through[index] + injection[index]
        if abs(load) == 0 or abs(forward[index]) == 0:
            raise LoopGainError(f"no injected signal at {frequency:g} Hz")
        current_gain = -through[index] / load
        voltage_gain = -returned[index] / forward[index]
        gains.append((frequency, (current_gain * voltage_gain - 1) / (current_gain + voltage_gain + 2)))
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

def span(text):
    start, stop = (float(value) for value in text.split(","))
    if stop <= start:
        raise argparse.ArgumentTypeError(f"empty window {text}")
    return start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="time, i_break, i_injected, v_amplifier, v_loop")
    parser.add_argument("--current-window", type=span, required=True,
                        help="start,stop in seconds of the current injection")
    parser.add_argument("--voltage-window", type=span, required=True,
                        help="start,stop in seconds of the voltage injection")
    parser.add_argument("--tones", required=True,
                        help="comma-separated injection frequencies in Hz")
    arguments = parser.parse_args(argv)

    try:
        tones = [float(tone) for tone in arguments.tones.split(",")]
        if len(tones) < 2 or any(tone <= 0 for tone in tones):
            raise LoopGainError("at least two positive tones are needed")
        columns = read_table(arguments.table)
        gains = loop_gains(window(columns, *arguments.current_window),
                           window(columns, *arguments.voltage_window), tones)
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
