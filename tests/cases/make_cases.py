# ------------------------------------------------------------------------------
# make_cases.py
# Writes the committed ac cases of the measurement tests
# ------------------------------------------------------------------------------
# Run from the project root: python tests/cases/make_cases.py. Every file in
# tests/cases/*/ is written by this script.

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
BAND = np.linspace(2.40e9, 2.48e9, 9)
SKEW = 10 ** (1 / 20) * np.exp(1j * np.radians(5))


def ac_lines(v_p, v_n, v_in=1.0 + 0j):
    names = ["frequency", "v(out_p)", "v(out_p)", "v(out_n)", "v(out_n)", "v(rf_in)", "v(rf_in)"]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for frequency in BAND:
        row = [frequency, v_p.real, v_p.imag, v_n.real, v_n.imag, v_in.real, v_in.imag]
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    return lines


def write(case, lines):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / "ac_band.txt").write_text("\n".join(lines) + "\n")


# ideal, skewed and swapped baluns
write("ideal", ac_lines(1.0 + 0j, -1.0 + 0j))
write("skewed", ac_lines(1.0 + 0j, -SKEW))
write("swapped", ac_lines(-SKEW, 1.0 + 0j))

# broken records
good = ac_lines(1.0 + 0j, -SKEW)
write("truncated", good[:5] + [good[5][:40]])
write("garbled", good[:3] + [good[3].replace("e+00", "e+0x", 1)] + good[4:])
