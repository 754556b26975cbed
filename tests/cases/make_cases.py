# ------------------------------------------------------------------------------
# make_cases.py
# Writes the committed cases of the measurement, model and mismatch tests
# ------------------------------------------------------------------------------
# Run from the project root: python tests/cases/make_cases.py. It writes the
# ac, ripple, gain step and settle cases, the files in tests/cases/model/ and
# tests/cases/mismatch/.
# tests/cases/datasheet/ is written by hand.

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


def write(case, lines, name="ac_band.txt"):
    folder = HERE / case
    folder.mkdir(exist_ok=True)
    (folder / name).write_text("\n".join(lines) + "\n")


# ideal, skewed and swapped baluns
write("ideal", ac_lines(1.0 + 0j, -1.0 + 0j))
write("skewed", ac_lines(1.0 + 0j, -SKEW))
write("swapped", ac_lines(-SKEW, 1.0 + 0j))

# broken records
good = ac_lines(1.0 + 0j, -SKEW)
write("truncated", good[:5] + [good[5][:40]])
write("garbled", good[:3] + [good[3].replace("e+00", "e+0x", 1)] + good[4:])

# ==============================================================================
# Ripple records
# ==============================================================================
# 10 mV of supply ripple over the bench's sweep, 0.1 to 3 GHz in 10 MHz steps.
# The ripple is -45 dB with a peak of -24 dB at 2.1 GHz, so -44.79 dB at
# 100 MHz and -39.60 dB at 2.44 GHz. A common mode half the supply's rides on
# both outputs.

RIPPLE_SWEEP = np.linspace(100e6, 3e9, 291)


def ripple_lines():
    ratio_db = -45 + 21 / (1 + ((RIPPLE_SWEEP - 2.1e9) / 0.2e9) ** 2)
    supply = 0.01 * np.exp(1j * np.linspace(0, 1, RIPPLE_SWEEP.size))
    differential = supply * 10 ** (ratio_db / 20) * np.exp(1j * 0.4)
    common = 0.5 * supply * np.exp(-1j * 0.9)
    columns = [common + differential / 2, common - differential / 2, supply]
    names = ["frequency", "v(out_p)", "v(out_p)", "v(out_n)", "v(out_n)", "v(vdd)", "v(vdd)"]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for index, frequency in enumerate(RIPPLE_SWEEP):
        row = [frequency]
        for column in columns:
            row += [column[index].real, column[index].imag]
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    return lines


peaked = ripple_lines()
write("ripple_peak", peaked, "ripple.txt")
write("ripple_garbled", peaked[:201] + [peaked[201].replace("e-0", "e-O", 1)] + peaked[202:], "ripple.txt")

# ==============================================================================
# Two-port model cases
# ==============================================================================
# Touchstone files of networks whose figures are known in closed form, in
# real and imaginary parts at 50 ohm.

MODEL_BAND = np.linspace(2.40e9, 2.48e9, 5)


def touchstone(name, matrices):
    folder = HERE / "model"
    folder.mkdir(exist_ok=True)
    lines = ["! written by tests/cases/make_cases.py", "# Hz S RI R 50"]
    for frequency, s in zip(MODEL_BAND, matrices):
        # a two-port's line is S11 S21 S12 S22, others go row by row
        rows = [s.T.ravel()] if len(s) == 2 else s
        for index, row in enumerate(rows):
            pairs = " ".join(f"{value.real: .10e} {value.imag: .10e}" for value in row)
            lines.append((f"{frequency:.6e} " if index == 0 else " " * 13) + pairs)
    (folder / name).write_text("\n".join(lines) + "\n")


def each(matrix):
    return [np.array(matrix(frequency), dtype=complex) for frequency in MODEL_BAND]


# 6.02 dB matched attenuator: S21 = 0.5, K = 2.125, |delta| = 0.25
touchstone("attenuator.s2p", each(lambda f: [[0, 0.5], [0.5, 0]]))

# lossless matched line 0.3 m long: K = 1, |delta| = 1
line = lambda f: np.exp(-2j * np.pi * f * 0.3 / 3e8)
touchstone("line.s2p", each(lambda f: [[0, line(f)], [line(f), 0]]))

# unilateral amplifier: S21 = 4 (12.04 dB), |delta| = |S11 S22| = 0.2
touchstone("amplifier.s2p", each(lambda f: [[0.5, 0], [4, 0.4]]))

# symmetric four-port, ports in_p, in_n, out_p, out_n, from an even-mode
# half (the attenuator) and an odd-mode half (the amplifier)
EVEN = np.array([[0, 0.5], [0.5, 0]], dtype=complex)
ODD = np.array([[0.5, 0], [4, 0.4]], dtype=complex)


def symmetric(f):
    s = np.zeros((4, 4), dtype=complex)
    for i in range(2):
        for j in range(2):
            s[2 * i, 2 * j] = s[2 * i + 1, 2 * j + 1] = (EVEN[i, j] + ODD[i, j]) / 2
            s[2 * i, 2 * j + 1] = s[2 * i + 1, 2 * j] = (EVEN[i, j] - ODD[i, j]) / 2
    return s


touchstone("symmetric.s4p", each(symmetric))

# skewed balun as a unilateral three-port (rf_in, out_p, out_n): out_n is
# 1 dB larger than out_p and 5 degrees off anti-phase, CMRR 22.8 dB
touchstone("skewed.s3p", each(lambda f: [[0, 0, 0], [1, 0, 0], [-SKEW, 0, 0]]))

# ==============================================================================
# Mismatch record
# ==============================================================================
# What signoff sim leaves for the ac bench at ss_cold with c_wind=1.1 over
# four samples: its printed lines in stdout.txt, and each sample's figures in
# spec/ac/ss_cold_c_wind_1.1_sample_N/post.log. Sample 2 has the least CMRR
# (29.8 dB) and sample 3 the largest phase imbalance (2.61 deg), both past
# their limits.

MISMATCH_SAMPLES = {
    "gain_db":             [18.33, 18.29, 18.31, 18.28],
    "cmrr_db":             [31.9, 29.8, 32.4, 31.1],
    "phase_imbalance_deg": [2.1, 2.3, 2.61, 1.9],
    "amp_imbalance_db":    [0.38, 0.41, 0.39, 0.40],
}
MISMATCH_NOMINAL = {"gain_db": 18.279, "cmrr_db": 31.958, "phase_imbalance_deg": 1.884,
                    "amp_imbalance_db": 0.38873}


def mismatch_case():
    folder = HERE / "mismatch"
    where = "ss_cold c_wind=1.1"
    nominal = ", ".join(f"{name}={value:.5g}" for name, value in MISMATCH_NOMINAL.items())
    spread = ", ".join(f"{name}={min(values):.5g}..{max(values):.5g}(sigma {np.std(values):.3g})"
                       for name, values in MISMATCH_SAMPLES.items())
    lines = [
        f"ac {where}: {nominal}",
        f"ac {where} mismatch: {spread}",
        "row phase_imbalance, missed on the schematic: 2.61 deg (at most 2.5) at ss_cold "
        "c_wind=1.1 sample 3; 4 values from 1.9 to 2.61, 1 outside",
        "row cmrr, missed on the schematic: 29.8 dB (at least 30) at ss_cold c_wind=1.1 "
        "sample 2; 4 values from 29.8 to 32.4, 1 outside",
        "Not a sign-off. Schematic of wesplit_bias, wesplit_input, wesplit_coil; "
        "runs in build/mismatch/ss_cold_c_wind_1.1/spec",
    ]
    folder.mkdir(exist_ok=True)
    (folder / "stdout.txt").write_text("\n".join(lines) + "\n")
    for index in range(4):
        sample = folder / "spec" / "ac" / f"ss_cold_c_wind_1.1_sample_{index + 1}"
        sample.mkdir(parents=True, exist_ok=True)
        post = [f"{name} = {values[index]!r}" for name, values in MISMATCH_SAMPLES.items()]
        (sample / "post.log").write_text("\n".join(post) + "\n")


mismatch_case()

# ==============================================================================
# Gain step and gain change
# ==============================================================================
# gainstep holds the ac records of the two modes: 16.5 dB in high gain and
# 0.3 dB in low gain from v(rf_in), a step of 16.2 dB.
#
# settle holds two transient records of a 100 MHz tone, 10 points a period.
# gain_low switches between the samples at 100 and 101 ns, so its edge is read
# at 100.5 ns. The tone's amplitude then moves linearly over 500 ns, from 1.0
# to 0.5 in settle_to_low.txt and from 0.5 to 1.0 in settle_to_high.txt. It
# enters 1 dB of its final value 439.0 ns and 391.3 ns after the edge.


def mode_lines(gain_db):
    v_in = 0.5 + 0.1j
    differential = v_in * 10 ** (gain_db / 20) * np.exp(1j * 2.0)
    common = 0.01 * np.exp(-1j * 0.4)
    return ac_lines(common + differential / 2, common - differential / 2, v_in)


write("gainstep", mode_lines(16.5), "gain_high.txt")
write("gainstep", mode_lines(0.3), "gain_low.txt")

SETTLE_TONE_HZ = 100e6
SETTLE_TIME = np.arange(801) * 1e-9
SETTLE_EDGE = 100.5e-9


def settle_lines(before, after):
    ramp = np.clip((SETTLE_TIME - SETTLE_EDGE) / 500e-9, 0, 1)
    amplitude = before + (after - before) * ramp
    differential = amplitude * np.cos(2 * np.pi * SETTLE_TONE_HZ * SETTLE_TIME + 0.7)
    switched = SETTLE_TIME > SETTLE_EDGE
    gain_low = 1.8 * (switched if after < before else ~switched)
    names = ["time", "v(out_p)", "v(out_n)", "v(vdd)", "v(gain_low)"]
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for index, time in enumerate(SETTLE_TIME):
        row = [time, 0.9 + differential[index] / 2, 0.9 - differential[index] / 2, 1.8,
               gain_low[index]]
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    return lines


write("settle", settle_lines(1.0, 0.5), "settle_to_low.txt")
write("settle", settle_lines(0.5, 1.0), "settle_to_high.txt")
