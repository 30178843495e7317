"""Generate the CTLE response cases in this folder (ctle_*.txt)."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
NOTE = "# Written by tests/cases/make_ctle_cases.py"

# Code 15 of the scaled CL120E curve, typed from the plan apart from the code under test
BAUD_SCALE = 26.5625
P1_HZ = 1.0e9
P2_HZ = 14.1e9 / BAUD_SCALE
PLF_HZ = 1.2e9 / BAUD_SCALE
Z1_HZ = 4.006377e9 / BAUD_SCALE
PEAKING_DB = 9.0
SHELF_DB = 1.5
FREQ = np.logspace(5, np.log10(4e9), 120)

# Short band ends at 42.6 MHz; the garbled case breaks row 40 and stops after row 59
SHORT_ROWS = 69
GARBLED_ROWS = 59
GARBLED_ROW = 40
GARBLED_LINE = " 1.2e+07  nan-ish  0.1 "


def code15(freq):
    """Complex response of code 15 with unit flat gain."""
    s = 2j * np.pi * freq
    w1, w2, wlf = 2 * np.pi * P1_HZ, 2 * np.pi * P2_HZ, 2 * np.pi * PLF_HZ
    wz1 = 2 * np.pi * Z1_HZ
    wzlf = wlf * 10 ** (-SHELF_DB / 20)
    scale = 10 ** (-PEAKING_DB / 20) * w1 * w2 * wlf / (wz1 * wzlf)
    return scale * (s + wz1) / ((s + w1) * (s + w2)) * (s + wzlf) / (s + wlf)


def rows(freq, values):
    """Data lines in ngspice's wrdata layout: frequency, real part, imaginary part."""
    return [f" {point:.8e}  {value.real:.8e}  {value.imag:.8e} " for point, value in zip(freq, values)]


def write(name, lines):
    print(f"writing {name}, {len(lines)} rows")
    header = f" {'frequency':<15} {'hre':<15} {'him':<15}"
    (HERE / name).write_text("\n".join([NOTE, header] + lines) + "\n")


def main():
    exact = rows(FREQ, code15(FREQ))
    gained = rows(FREQ, 1.7 * code15(FREQ))
    garbled = list(gained[:GARBLED_ROWS])
    garbled[GARBLED_ROW - 1] = GARBLED_LINE

    write("ctle_code15_exact.txt", exact)
    write("ctle_code15_ideal.txt", gained)
    write("ctle_short_band.txt", gained[:SHORT_ROWS])
    write("ctle_garbled.txt", garbled)


if __name__ == "__main__":
    main()
