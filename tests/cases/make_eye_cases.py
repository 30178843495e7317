"""Generate the eye-measurement cases in this folder (eye_*.csv)."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PS = 1e-12
UI_PS = 500
RAMP_PS = 200

# Levels of twelve bits, one guard pair at each end; case b is case a reversed in time
LEVELS_A = [0.2, -0.2, 0.2, -0.18, 0.12, 0.2, -0.2, -0.15, 0.16, -0.2, 0.2, -0.2]
LEVELS_B = LEVELS_A[::-1]
MEASURED = range(2, 10)
SAMPLE_DELAY_PS = 280
POSITIONS = [0, 0, 1, 2, 1, 2, 3, 3]

# Case c is case a with a dip in one 1 and a spike in the next 0, which cut its eye in three
GLITCHES_C = [(2830, 0.2), (2850, -0.2), (2870, 0.2), (3130, -0.2), (3145, 0.2), (3160, -0.2)]

# Cases d and e cut case a's eye in two with one dip, the wider part first in d and last in e
GLITCHES_D = [(2800, 0.2), (2820, -0.2), (2840, 0.2)]
GLITCHES_E = [(2610, 0.2), (2630, -0.2), (2650, 0.2)]
NOTE = "# Written by tests/cases/make_eye_cases.py"


def write(name, header, columns):
    table = np.column_stack(columns)
    lines = [NOTE, ",".join(header)] + [",".join(f"{value:.12e}" for value in row) for row in table]
    (HERE / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name} ({len(table)} rows)", file=sys.stderr)


def sample_times(corners, end, seed):
    rng = np.random.default_rng(seed)
    extra = rng.uniform(0, end, size=int(end / UI_PS) * 30)
    return np.unique(np.concatenate((corners, extra, [0.0, end])))


def nrz_case(name, levels, seed, glitches=()):
    # Build the ramps across each boundary
    corners = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        corners += [(j * UI_PS - RAMP_PS / 2, levels[j - 1]), (j * UI_PS + RAMP_PS / 2, levels[j])]
    end = len(levels) * UI_PS
    corners.append((end, levels[-1]))
    corner_t, corner_v = zip(*sorted(corners + list(glitches)))

    # Sample on an uneven grid that holds every corner
    times = sample_times(np.array(corner_t), end, seed)
    values = np.interp(times, corner_t, corner_v)
    write(f"eye_{name}_wave.csv", ["time", "v"], [times * PS, values])

    instants = np.array([j * UI_PS + SAMPLE_DELAY_PS for j in MEASURED]) * PS
    bits = np.array([1.0 if levels[j] > 0 else 0.0 for j in MEASURED])
    write(f"eye_{name}_samples.csv", ["time", "bit", "position"], [instants, bits, POSITIONS])
    return times, values


def clock_case():
    # Rising edges bend at 1.2 V, so only a threshold of 0.9 V gives the listed crossings
    ck_t, ck_v = [0.0], [0.0]
    ckb_t, ckb_v = [0.0], [1.8]
    for k in range(4):
        base = 1000 * k
        ck_t += [base + 220, base + 260, base + 270, base + 720, base + 780]
        ck_v += [0.0, 1.2, 1.8, 1.8, 0.0]
        ckb_t += [base + 210, base + 270, base + 735, base + 775, base + 785]
        ckb_v += [1.8, 0.0, 0.0, 1.2, 1.8]
    end = 4000.0
    ck_t.append(end)
    ck_v.append(0.0)
    ckb_t.append(end)
    ckb_v.append(1.8)
    times = sample_times(np.array(ck_t + ckb_t), end, 11)
    write("eye_clock.csv", ["time", "ck", "ckb"],
          [times * PS, np.interp(times, ck_t, ck_v), np.interp(times, ckb_t, ckb_v)])


def garbled_cases(times, values):
    rows = [f"{t * PS:.12e},{v:.12e}" for t, v in zip(times, values)]

    # Put a NaN in the middle
    nan_rows = list(rows)
    nan_rows[100] = nan_rows[100].split(",")[0] + ",nan"
    (HERE / "eye_nan.csv").write_text(f"{NOTE}\ntime,v\n" + "\n".join(nan_rows) + "\n")

    # Cut the voltage column one row short
    (HERE / "eye_truncated.csv").write_text(
        f"{NOTE}\ntime,v\n" + "\n".join(rows[:-1]) + "\n" + rows[-1].split(",")[0] + ",\n")

    # Swap two rows
    swapped = list(rows)
    swapped[200], swapped[201] = swapped[201], swapped[200]
    (HERE / "eye_unsorted.csv").write_text(f"{NOTE}\ntime,v\n" + "\n".join(swapped) + "\n")
    print("wrote eye_nan.csv, eye_truncated.csv, eye_unsorted.csv", file=sys.stderr)


if __name__ == "__main__":
    wave_a = nrz_case("a", LEVELS_A, 3)
    nrz_case("b", LEVELS_B, 5)
    nrz_case("c", LEVELS_A, 9, GLITCHES_C)
    nrz_case("d", LEVELS_A, 13, GLITCHES_D)
    nrz_case("e", LEVELS_A, 17, GLITCHES_E)
    clock_case()
    garbled_cases(*wave_a)
