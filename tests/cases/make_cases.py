"""Writes the waveform files in this folder that test_measure.py reads: python3 make_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
CLOCK = 20e-9


def main():
    time = np.arange(0, 4 * 27 * CLOCK, 2e-9)
    value = np.where(((time - 3e-9) % (27 * CLOCK) < CLOCK) & (time >= 3e-9), 1.2, 0.0)
    lines = [f" {t:.9e}  {v:.6e} " for t, v in zip(time, value)]

    write("square_27clk.dat", lines)
    write("truncated_row.dat", lines[:50] + [lines[50].split()[0]])
    write("garbled_number.dat", lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:80])
    write("time_backwards.dat", lines[:30] + [lines[10]] + lines[31:60])
    write("empty.dat", [])


def write(name, lines):
    (HERE / name).write_text("".join(line + "\n" for line in lines))


if __name__ == "__main__":
    main()
