# ------------------------------------------------------------------------------
# measure.py
# Figures from the balun's ngspice results
# ------------------------------------------------------------------------------

import argparse
import contextlib
import glob
import math
import os
import sys
import warnings

import numpy as np

# ==============================================================================
# Constants
# ==============================================================================

BOLTZMANN          = 1.380649e-23
CENTER_HZ          = 2.44e9
BAND_LOW_HZ        = 2.40e9
BAND_HIGH_HZ       = 2.48e9
RIPPLE_LOW_HZ      = 100e6
RIPPLE_HIGH_HZ     = 3e9
POINT_TOLERANCE_HZ = 1e3
EDGE_TOLERANCE_HZ  = 1e6
MIN_BAND_POINTS    = 3
SOURCE_OHMS        = 50.0
POINTS_PER_PERIOD  = 64
MIN_RECORD_POINTS  = 8
MIN_WINDOW_SAMPLES = 10
RING_FLOOR         = 0.01
SETTLE_BAND        = 0.01
FINAL_WINDOW_S     = 100e-9
FINAL_GUARD_S      = 5e-9
TOUCHSTONE_FIELDS  = 9
ENVELOPE_PERIODS   = 4
GAIN_SETTLE_DB     = 1.0
GAIN_FINAL_S       = 100e-9
GAIN_DRIFT_DB      = 0.1

# An exact zero common mode would give an infinite CMRR. It is printed as
# 200 dB instead, far above any limit, so the sign-off tool gets a number.
CMRR_CAP_DB        = 200.0

# ==============================================================================
# Errors
# ==============================================================================


class DataError(ValueError):
    pass


class MeasureError(Exception):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = path
        self.problem = problem


@contextlib.contextmanager
def blame(path):
    try:
        yield
    except DataError as error:
        raise MeasureError(path, str(error)) from None


def finite(figures):
    checked = {}
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise DataError(f"{name} is not finite ({value})")
        checked[name] = value
    return checked

# ==============================================================================
# wrdata tables
# ==============================================================================


class Table:
    def __init__(self, names, data):
        self.columns = {}
        for index, name in enumerate(names):
            self.columns.setdefault(name.lower(), []).append(index)
        self.data = data

    @property
    def scale(self):
        return self.data[:, 0]

    def lookup(self, name):
        columns = self.columns.get(name.lower())
        if columns is None:
            raise DataError(f"no vector {name} in the header")
        if len(columns) > 2 or (len(columns) == 2 and columns[1] != columns[0] + 1):
            raise DataError(f"{name} appears in {len(columns)} header places, "
                            "expected one (real) or two side by side (complex)")
        return columns

    def real(self, name):
        columns = self.lookup(name)
        if len(columns) != 1:
            raise DataError(f"{name} is complex, expected a real vector")
        return self.data[:, columns[0]]

    def complex(self, name):
        columns = self.lookup(name)
        if len(columns) != 2:
            raise DataError(f"{name} is real, expected a complex vector")
        return self.data[:, columns[0]] + 1j * self.data[:, columns[1]]


def read_lines(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise DataError("file not found") from None
    except OSError as error:
        raise DataError(f"cannot read the file ({error.strerror})") from None
    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise DataError("file is empty")
    return lines


def parse_number(field, number):
    try:
        value = float(field)
    except ValueError:
        raise DataError(f"line {number}: '{field[:24]}' is not a number") from None
    if not math.isfinite(value):
        raise DataError(f"line {number}: value '{field}' is not finite")
    return value


def read_table(path, scale_name):
    lines = read_lines(path)
    header_number, names = lines[0]
    if names[0].lower() != scale_name:
        raise DataError(f"line {header_number}: header starts with '{names[0][:24]}', "
                        f"expected '{scale_name}'")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise DataError(f"line {number} has {len(fields)} numbers, "
                            f"expected {len(names)} as in the header")
        rows.append([parse_number(field, number) for field in fields])
    if len(rows) < 2:
        raise DataError(f"{len(rows)} data rows, expected at least 2")

    data = np.array(rows)
    backwards = np.nonzero(np.diff(data[:, 0]) < 0)[0]
    if len(backwards):
        raise DataError(f"{scale_name} goes backwards at data row {backwards[0] + 2}")
    return Table(names, data)

# ==============================================================================
# Touchstone
# ==============================================================================


def check_touchstone_rows(path):
    options = 0
    rows = 0
    for number, fields in read_lines(path):
        if fields[0].startswith("!"):
            continue
        if fields[0].startswith("#"):
            options += 1
            continue
        if options != 1:
            raise DataError(f"line {number}: data before the option line or "
                            f"{options} option lines")
        if "!" in fields:
            fields = fields[:fields.index("!")]
        if len(fields) != TOUCHSTONE_FIELDS:
            raise DataError(f"line {number} has {len(fields)} numbers, "
                            f"expected {TOUCHSTONE_FIELDS}")
        for field in fields:
            parse_number(field, number)
        rows += 1
    if rows == 0:
        raise DataError("no data rows")


def read_s11(path):
    check_touchstone_rows(path)

    # Imported here because scikit-rf is slow to load and only this kind needs it
    import skrf

    # The parser belongs to scikit-rf, so every failure it raises is reported
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        try:
            network = skrf.Network(path)
        except Exception as error:
            raise DataError(f"scikit-rf cannot read it ({error})") from None

    if network.nports != 2:
        raise DataError(f"{network.nports}-port network, expected a 2-port")
    if not np.allclose(network.z0, SOURCE_OHMS):
        raise DataError("reference impedance is not 50 ohm")
    return network.f, network.s[:, 0, 0]

# ==============================================================================
# Frequency points
# ==============================================================================


def describe_hz(frequency):
    if frequency >= 1e9:
        return f"{frequency / 1e9:g} GHz"
    return f"{frequency / 1e6:g} MHz"


def index_at(frequency, target):
    offset = np.abs(frequency - target)
    index = int(np.argmin(offset))
    if offset[index] > POINT_TOLERANCE_HZ:
        raise DataError(f"no point within 1 kHz of {describe_hz(target)}")
    return index


def band_mask(frequency):
    return ((frequency >= BAND_LOW_HZ - POINT_TOLERANCE_HZ)
            & (frequency <= BAND_HIGH_HZ + POINT_TOLERANCE_HZ))


def check_band_edges(frequency, band):
    for edge in (BAND_LOW_HZ, BAND_HIGH_HZ):
        if not np.any(np.abs(frequency[band] - edge) <= EDGE_TOLERANCE_HZ):
            raise DataError(f"sweep has no point within 1 MHz of the band edge "
                            f"{describe_hz(edge)}")

# ==============================================================================
# Balance, gain, noise
# ==============================================================================


def ratio_db(numerator, denominator):
    with np.errstate(divide="ignore", invalid="ignore"):
        return 20 * np.log10(np.abs(numerator) / np.abs(denominator))


def wrap_deg(angle):
    return angle - 360 * np.ceil((np.asarray(angle) - 180) / 360)


def differential_gain_db(v_p, v_n, v_in):
    return ratio_db(v_p - v_n, v_in)


def cmrr_db(v_p, v_n):
    return np.minimum(ratio_db(v_p - v_n, v_p + v_n), CMRR_CAP_DB)


# The residual common mode over the differential output, split into its part
# in phase with the differential output (conductance at the common nodes) and
# its part in quadrature (their tuning), each in dB below the output. The
# band figures are the worst of each over 2.40 to 2.48 GHz.
def common_mode_parts_db(v_p, v_n):
    with np.errstate(divide="ignore", invalid="ignore"):
        residual = (v_p + v_n) / (v_p - v_n)
    return (np.maximum(ratio_db(residual.real, 1.0), -CMRR_CAP_DB),
            np.maximum(ratio_db(residual.imag, 1.0), -CMRR_CAP_DB))


def amp_imbalance_db(v_p, v_n):
    return ratio_db(v_n, v_p)


def phase_imbalance_deg(v_p, v_n):
    with np.errstate(divide="ignore", invalid="ignore"):
        return wrap_deg(np.degrees(np.angle(v_n / v_p)) - 180)


def worst_magnitude(values):
    return float(np.max(np.abs(values)))


# The value itself, sign kept, where its magnitude is largest
def worst_signed(values):
    values = np.asarray(values)
    return float(values[np.argmax(np.abs(values))])


def worst_highest(values):
    return float(np.max(values))


def s11_db(s11):
    return ratio_db(s11, 1.0)


# The bench's source resistor is noiseless, so inoise holds the added noise
# alone, and the source's own 4kT0R at 290 K is added here.
def noise_factor(inoise, rs=SOURCE_OHMS, t0=290.0):
    return 1 + inoise ** 2 / (4 * BOLTZMANN * t0 * rs)


def noise_figure_db(inoise, rs=SOURCE_OHMS, t0=290.0):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(noise_factor(inoise, rs, t0))


def ripple_db(v_p, v_n, v_supply):
    return ratio_db(v_p - v_n, v_supply)


def ripple_peak(frequency, ripple):
    sweep = ((frequency >= RIPPLE_LOW_HZ - POINT_TOLERANCE_HZ)
             & (frequency <= RIPPLE_HIGH_HZ + POINT_TOLERANCE_HZ))
    for edge in (RIPPLE_LOW_HZ, RIPPLE_HIGH_HZ):
        if not np.any(np.abs(frequency[sweep] - edge) <= POINT_TOLERANCE_HZ):
            raise DataError(f"sweep has no point within 1 kHz of {describe_hz(edge)}")
    index = int(np.argmax(np.where(sweep, ripple, -np.inf)))
    return float(ripple[index]), float(frequency[index])

# ==============================================================================
# Transient tones
# ==============================================================================


def window_grid(time, frequency, periods):
    start = time[-1] - periods / frequency

    # A record of exactly the window length may land a rounding error early
    if start < time[0] - 1e-6 / frequency:
        raise DataError(f"the last {periods} periods start at {start:.4g} s, "
                        f"before the record starts at {time[0]:.4g} s")

    # Linear interpolation of a sparse record would bend the tone unseen
    recorded = np.count_nonzero(time >= start)
    if recorded < MIN_RECORD_POINTS * periods:
        raise DataError(f"{recorded} time points in the last {periods} periods, "
                        f"expected at least {MIN_RECORD_POINTS} a period")

    count = periods * POINTS_PER_PERIOD
    return start + np.arange(count) / (frequency * POINTS_PER_PERIOD)


def dft_at(samples, grid, frequency):
    return 2 / len(samples) * np.sum(samples * np.exp(-2j * np.pi * frequency * grid))


def tone(time, signal, grid, frequency):
    return dft_at(np.interp(grid, time, signal), grid, frequency)


def read_tones(path, names, frequency, periods):
    table = read_table(path, "time")
    time = table.scale
    grid = window_grid(time, frequency, periods)
    return [tone(time, table.real(name), grid, frequency) for name in names]


def window_average(time, signal, start, stop):
    if start < time[0] or stop > time[-1]:
        raise DataError(f"window {start:.4g}..{stop:.4g} s is outside the record "
                        f"{time[0]:.4g}..{time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise DataError(f"{np.count_nonzero(inside)} samples in {start:.4g}..{stop:.4g} s, "
                        f"expected at least {MIN_WINDOW_SAMPLES}")

    # Time-weighted, because ngspice steps unevenly
    edges = np.interp([start, stop], time, signal)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([edges[0]], signal[inside], [edges[1]]))
    return float(np.trapezoid(values, points) / (stop - start))


def available_power_dbm(emf_amplitude):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(emf_amplitude) ** 2 / (8 * SOURCE_OHMS) / 1e-3)


def input_p1db(power_dbm, gain_db):
    order = np.argsort(power_dbm, kind="stable")
    power = np.asarray(power_dbm, dtype=float)[order]
    gain = np.asarray(gain_db, dtype=float)[order]
    small_signal = gain[0]
    target = small_signal - 1

    compressed = np.nonzero(gain <= target)[0]
    if len(compressed) == 0:
        raise DataError(f"gain falls at most {small_signal - gain.min():.3g} dB up to "
                        f"the highest level, {power[-1]:.3g} dBm, so the sweep "
                        "stopped short of the 1 dB point")

    index = compressed[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    p1db = power[index - 1] + fraction * (power[index] - power[index - 1])
    return float(p1db), float(small_signal)

# ==============================================================================
# Step response
# ==============================================================================


def step_windows(time, t_step, window):
    early = (t_step, t_step + window)
    late = (time[-1] - window, time[-1])
    if t_step < time[0]:
        raise DataError(f"step at {t_step:.4g} s is before the record starts "
                        f"at {time[0]:.4g} s")
    if early[1] > late[0]:
        raise DataError(f"early window {early[0]:.4g}..{early[1]:.4g} s and late "
                        f"window {late[0]:.4g}..{late[1]:.4g} s overlap")
    return early, late


def peak_to_peak(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    count = np.count_nonzero(inside)
    if count < MIN_WINDOW_SAMPLES:
        raise DataError(f"{count} samples in {start:.4g}..{stop:.4g} s, "
                        f"expected at least {MIN_WINDOW_SAMPLES}")
    return float(np.ptp(signal[inside]))


def ring_ratio(early_pp, late_pp, floor):
    return late_pp / max(early_pp, floor)


def ring_ratios(time, signals, t_step, window):
    early, late = step_windows(time, t_step, window)
    early_pp = {name: peak_to_peak(time, signal, *early) for name, signal in signals.items()}
    late_pp = {name: peak_to_peak(time, signal, *late) for name, signal in signals.items()}

    if early_pp["diff"] == 0:
        raise DataError("differential output does not move after the step")
    floor = RING_FLOOR * early_pp["diff"]
    return {name: ring_ratio(early_pp[name], late_pp[name], floor) for name in signals}


def worst_ratio(ratios):
    return max(ratios.values())

# ==============================================================================
# Settling and disable
# ==============================================================================


def crossings(time, signal, level):
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1]


# en's first rise through half the supply, and its first fall after that
def enable_edges(time, en, vdd):
    times, rising = crossings(time, en, 0.5 * vdd)
    rises = times[rising]
    if len(rises) == 0:
        raise DataError("en never rises through half the supply")
    falls = times[~rising & (times > rises[0])]
    if len(falls) == 0:
        raise DataError("en never falls through half the supply after it rises")
    return float(rises[0]), float(falls[0])


# The final levels are the averages over the 100 ns that end 5 ns before en
# falls, clear of the disable edge
def final_window(t_on, t_off):
    stop = t_off - FINAL_GUARD_S
    start = stop - FINAL_WINDOW_S
    if start <= t_on:
        raise DataError(f"en is high for {1e9 * (t_off - t_on):.4g} ns, expected more than "
                        f"{1e9 * (FINAL_WINDOW_S + FINAL_GUARD_S):.4g} ns")
    return start, stop


# Time after start at which signal last enters band about final and stays
# there up to stop, interpolated between the samples on either side
def settling_time(time, signal, start, stop, final, band):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < MIN_WINDOW_SAMPLES:
        raise DataError(f"{np.count_nonzero(inside)} samples in {start:.4g}..{stop:.4g} s, "
                        f"expected at least {MIN_WINDOW_SAMPLES}")
    times = time[inside]
    excess = np.abs(signal[inside] - final) - band

    outside = np.nonzero(excess > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise DataError(f"still {abs(signal[inside][-1] - final):.4g} V from its final "
                        f"level at {stop:.4g} s, outside the band of {band:.4g} V")
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - start)


# The tail's band is 1% of its final level. The outputs are AC-coupled, so
# the differential output settles back to zero, and its band is 1% of its
# largest departure after en rises instead.
def settling_figures(time, tail, diff, t_on, window):
    tail_final = window_average(time, tail, *window)
    diff_final = window_average(time, diff, *window)
    stop = window[1]

    enabled = (time >= t_on) & (time <= stop)
    departure = float(np.max(np.abs(diff[enabled] - diff_final)))
    settle_tail = settling_time(time, tail, t_on, stop, tail_final, SETTLE_BAND * abs(tail_final))
    settle_diff = settling_time(time, diff, t_on, stop, diff_final, SETTLE_BAND * departure)
    return settle_tail, settle_diff


# Peaks of the outputs after en falls, against the balun's supply and ground
# and across the mixer pair's gate
def disable_figures(time, t_off, outputs, vdd, vmix, mixer_tail):
    after = time >= t_off
    if np.count_nonzero(after) < MIN_WINDOW_SAMPLES:
        raise DataError(f"{np.count_nonzero(after)} samples after en falls at {t_off:.4g} s, "
                        f"expected at least {MIN_WINDOW_SAMPLES}")
    high = np.max(outputs, axis=0)[after]
    low = np.min(outputs, axis=0)[after]
    return {
        "over_vdd":   float(np.max(high - vdd[after])),
        "under_vss":  float(np.max(-low)),
        "mixer_vgs":  float(np.max(high - mixer_tail[after])),
        "mixer_vgd":  float(np.max(high - vmix[after])),
    }

# ==============================================================================
# Gain change
# ==============================================================================


def gain_step_db(gain_high_db, gain_low_db):
    return gain_high_db - gain_low_db


# Amplitude of the tone over a sliding window of whole periods, placed at the
# window's centre, on a grid of POINTS_PER_PERIOD points a period
def tone_envelope(time, signal, frequency, periods=ENVELOPE_PERIODS):
    duration = time[-1] - time[0]
    if duration < 2 * periods / frequency:
        raise DataError(f"record of {duration:.4g} s is shorter than two envelope windows")
    recorded = len(time) / (duration * frequency)
    if recorded < MIN_RECORD_POINTS:
        raise DataError(f"{recorded:.3g} time points a period, expected at least "
                        f"{MIN_RECORD_POINTS}")

    step = 1 / (frequency * POINTS_PER_PERIOD)
    grid = time[0] + step * np.arange(int(duration / step) + 1)
    product = np.interp(grid, time, signal) * np.exp(-2j * np.pi * frequency * grid)
    window = periods * POINTS_PER_PERIOD
    total = np.concatenate(([0], np.cumsum(product)))
    amplitude = 2 / window * np.abs(total[window:] - total[:-window])
    centre = grid[:len(amplitude)] + 0.5 * (window - 1) * step
    return centre, amplitude


# First crossing of gain_low through half the supply, in either direction
def gain_edge(time, gain_low, vdd):
    times, rising = crossings(time, gain_low, 0.5 * vdd)
    if len(times) == 0:
        raise DataError("gain_low never crosses half the supply")
    return float(times[0]), bool(rising[0])


# Time from the edge until the amplitude stays within band_db of its final
# value, the average over the record's last final_s. The final window must
# itself be flat to within GAIN_DRIFT_DB, or the record ended too early for a
# final value.
def gain_settling(time, amplitude, t_edge, final_s=GAIN_FINAL_S, band_db=GAIN_SETTLE_DB):
    start = time[-1] - final_s
    if start <= t_edge:
        raise DataError(f"record ends {1e9 * (time[-1] - t_edge):.4g} ns after the gain edge, "
                        f"expected more than {1e9 * final_s:.4g} ns")
    level_db = ratio_db(amplitude, 1.0)
    final_db = window_average(time, level_db, start, time[-1])
    tail = level_db[time >= start]
    drift = float(np.ptp(tail))
    if drift > GAIN_DRIFT_DB:
        raise DataError(f"amplitude moves {drift:.3g} dB over the last {1e9 * final_s:.4g} ns, "
                        f"expected at most {GAIN_DRIFT_DB} dB")
    return settling_time(time, level_db, t_edge, time[-1], final_db, band_db), final_db


# Largest gate-to-channel voltage of an off switch, where the channel is the
# lower of its two terminals
def off_gate_drive(gate, *terminals):
    return float(np.max(gate - np.min(terminals, axis=0)))

# ==============================================================================
# Kinds
# ==============================================================================


def measure_ac(directory):
    path = os.path.join(directory, "ac_band.txt")
    with blame(path):
        table = read_table(path, "frequency")
        frequency = table.scale
        v_p = table.complex("v(out_p)")
        v_n = table.complex("v(out_n)")
        v_in = table.complex("v(rf_in)")

        center = index_at(frequency, CENTER_HZ)
        band = band_mask(frequency)
        check_band_edges(frequency, band)
        in_phase, quadrature = common_mode_parts_db(v_p[center], v_n[center])
        in_phase_band, quadrature_band = common_mode_parts_db(v_p[band], v_n[band])
        phase = phase_imbalance_deg(v_p[band], v_n[band])
        amplitude = amp_imbalance_db(v_p[band], v_n[band])

        return finite({
            "gain_db":                    differential_gain_db(v_p[center], v_n[center], v_in[center]),
            "cmrr_db":                    cmrr_db(v_p[center], v_n[center]),
            "phase_imbalance_deg":        worst_magnitude(phase),
            "amp_imbalance_db":           worst_magnitude(amplitude),
            "cm_in_phase_db":             in_phase,
            "cm_quadrature_db":           quadrature,
            "cm_in_phase_band_db":        worst_highest(in_phase_band),
            "cm_quadrature_band_db":      worst_highest(quadrature_band),
            "phase_imbalance_signed_deg": worst_signed(phase),
            "amp_imbalance_signed_db":    worst_signed(amplitude),
        })


def measure_sp(directory):
    path = os.path.join(directory, "sp.s2p")
    with blame(path):
        frequency, s11 = read_s11(path)

        band = band_mask(frequency)
        if np.count_nonzero(band) < MIN_BAND_POINTS:
            raise DataError(f"{np.count_nonzero(band)} points in 2.4..2.48 GHz, "
                            f"expected at least {MIN_BAND_POINTS}")
        center = index_at(frequency, CENTER_HZ)
        check_band_edges(frequency, band)

        return finite({
            "s11_db":      worst_highest(s11_db(s11[band])),
            "s11_2g44_db": s11_db(s11[center]),
        })


def measure_noise(directory, rs, t0):
    path = os.path.join(directory, "noise.txt")
    with blame(path):
        table = read_table(path, "frequency")
        inoise = table.real("inoise_spectrum")
        center = index_at(table.scale, CENTER_HZ)
        return finite({"nf_db": noise_figure_db(inoise[center], rs, t0)})


def measure_ripple(directory):
    path = os.path.join(directory, "ripple.txt")
    with blame(path):
        table = read_table(path, "frequency")
        v_p = table.complex("v(out_p)")
        v_n = table.complex("v(out_n)")
        v_supply = table.complex("v(vdd)")

        ripple = ripple_db(v_p, v_n, v_supply)
        low = index_at(table.scale, RIPPLE_LOW_HZ)
        center = index_at(table.scale, CENTER_HZ)
        peak_db, peak_hz = ripple_peak(table.scale, ripple)

        return finite({
            "ripple_100m_db":  ripple[low],
            "ripple_2g44_db":  ripple[center],
            "ripple_peak_db":  peak_db,
            "ripple_peak_ghz": peak_hz / 1e9,
        })


def measure_function(directory, frequency, periods):
    path = os.path.join(directory, "function.txt")
    with blame(path):
        v_p, v_n, v_in = read_tones(path, ("v(out_p)", "v(out_n)", "v(rf_in)"), frequency, periods)
        figures = finite({
            "tran_gain_db": differential_gain_db(v_p, v_n, v_in),
            "tran_cmrr_db": cmrr_db(v_p, v_n),
            "tran_vout_mv": 1e3 * abs(v_p - v_n),
        })

    path = os.path.join(directory, "settle.txt")
    with blame(path):
        table = read_table(path, "time")
        time = table.scale
        vdd = table.real("v(vdd)")
        out_p = table.real("v(out_p)")
        out_n = table.real("v(out_n)")

        t_on, t_off = enable_edges(time, table.real("v(en)"), vdd[0])
        window = final_window(t_on, t_off)
        settle_tail, settle_diff = settling_figures(time, table.real("tail"), out_p - out_n, t_on, window)
        rest = max(window_average(time, out_p - vdd, *window),
                   window_average(time, out_n - vdd, *window))
        disable = disable_figures(time, t_off, np.vstack((out_p, out_n)), vdd,
                                  table.real("v(vmix)"), table.real("mixer_tail"))

        figures.update(finite({
            "settle_tail_ns":       1e9 * settle_tail,
            "settle_diff_ns":       1e9 * settle_diff,
            "settle_ns":            1e9 * max(settle_tail, settle_diff),
            "rest_over_vdd_mv":     1e3 * rest,
            "disable_over_vdd_mv":  1e3 * disable["over_vdd"],
            "disable_under_vss_mv": 1e3 * disable["under_vss"],
            "disable_mixer_vgs_v":  disable["mixer_vgs"],
            "disable_mixer_vgd_v":  disable["mixer_vgd"],
        }))
        return figures


def measure_step(directory, t_step, window):
    path = os.path.join(directory, "step.txt")
    with blame(path):
        table = read_table(path, "time")
        v_p = table.real("v(out_p)")
        v_n = table.real("v(out_n)")
        signals = {
            "diff":   v_p - v_n,
            "common": v_p + v_n,
            "tail":   table.real("tail"),
            "dnode":  table.real("dnode"),
        }

        ratios = ring_ratios(table.scale, signals, t_step, window)
        figures = {"ring_ratio": worst_ratio(ratios)}
        figures.update({f"ring_ratio_{name}": ratio for name, ratio in ratios.items()})
        return finite(figures)


def measure_current(directory, off_window, on_window):
    path = os.path.join(directory, "current.txt")
    with blame(path):
        table = read_table(path, "time")
        time = table.scale

        def off(name):
            return window_average(time, table.real(name), *off_window)

        def on(name):
            return window_average(time, table.real(name), *on_window)

        # A supply that reads zero or negative is a bench wired with the source's
        # sign, or a circuit that never turned on, and would meet the limit
        idd_ma = 1e3 * on("supply")
        if not idd_ma > 0:
            raise DataError(f"enabled supply current reads {idd_ma:.4g} mA, "
                            "expected a current above zero into vdd")

        return finite({
            "idd_ma":        idd_ma,
            "idd_off_ua":    1e6 * off("supply"),
            "iref_off_mv":   1e3 * off("iref"),
            "drain_p_v":     on("drain_p"),
            "drain_n_v":     on("drain_n"),
            "tail_v":        on("tail"),
            "dnode_v":       on("dnode"),
            "source_p_v":    on("source_p"),
            "source_n_v":    on("source_n"),
            "vg_v":          on("vg"),
            "mixer_pair_ma": 1e3 * on("mixer_pair"),
            "mixer_tail_v":  on("mixer_tail"),
        })


def measure_compression(directory, frequency, periods):
    pattern = os.path.join(glob.escape(directory), "compression_*.txt")
    paths = sorted(glob.glob(pattern))
    if not paths:
        raise MeasureError(pattern, "no files match")

    powers = []
    gains = []
    for path in paths:
        with blame(path):
            v_p, v_n, v_src = read_tones(path, ("v(out_p)", "v(out_n)", "v(src)"), frequency, periods)

            level = finite({
                "input power": available_power_dbm(v_src),
                "gain":        ratio_db(v_p - v_n, v_src),
            })
            powers.append(level["input power"])
            gains.append(level["gain"])

    with blame(pattern):
        p1db, small_signal = input_p1db(powers, gains)
        return finite({"ip1db_dbm": p1db, "gain_small_db": small_signal})


def gain_at_center(path):
    with blame(path):
        table = read_table(path, "frequency")
        center = index_at(table.scale, CENTER_HZ)
        v_p = table.complex("v(out_p)")[center]
        v_n = table.complex("v(out_n)")[center]
        v_in = table.complex("v(rf_in)")[center]
        return finite({"gain": differential_gain_db(v_p, v_n, v_in)})["gain"]


def measure_gainstep(directory):
    high = gain_at_center(os.path.join(directory, "gain_high.txt"))
    low = gain_at_center(os.path.join(directory, "gain_low.txt"))
    return finite({
        "gain_high_db": high,
        "gain_low_db":  low,
        "gain_step_db": gain_step_db(high, low),
    })


def measure_tone(directory, frequency, periods):
    path = os.path.join(directory, "tone.txt")
    with blame(path):
        v_p, v_n, v_in = read_tones(path, ("v(out_p)", "v(out_n)", "v(rf_in)"), frequency, periods)
        figures = {
            "tone_gain_db": differential_gain_db(v_p, v_n, v_in),
            "tone_cmrr_db": cmrr_db(v_p, v_n),
            "tone_vout_mv": 1e3 * abs(v_p - v_n),
        }

        # The switches are judged over the same window as the tone
        table = read_table(path, "time")
        time = table.scale
        swing = time >= window_grid(time, frequency, periods)[0]

        def node(name):
            return table.real(name)[swing]

        vdd = node("v(vdd)")
        switch_a = node("switch_a")
        switch_b = node("switch_b")
        shunt_drain = node("shunt_drain")
        low_gain = np.mean(node("v(gain_low)")) > 0.5 * np.mean(vdd)

        # In low gain the bypass is off, in high gain the shunt switch, whose
        # source is vss
        if low_gain:
            drive = off_gate_drive(node("bypass_gate"), switch_a, switch_b)
            figures["bypass_off_vgs_mv"] = 1e3 * drive
            figures["bypass_off_margin_mv"] = -1e3 * drive
            figures["bypass_channel_min_mv"] = 1e3 * float(min(np.min(switch_a), np.min(switch_b)))
        else:
            figures["shunt_off_vgs_mv"] = 1e3 * off_gate_drive(node("shunt_gate"), shunt_drain,
                                                               np.zeros_like(shunt_drain))
        figures.update({
            "sw_a_min_mv": 1e3 * float(np.min(switch_a)),
            "sw_b_min_mv": 1e3 * float(np.min(switch_b)),
            "sh_d_min_mv": 1e3 * float(np.min(shunt_drain)),
        })
        return finite(figures)


def settle_record(directory, name, frequency):
    path = os.path.join(directory, name)
    with blame(path):
        table = read_table(path, "time")
        time = table.scale
        t_edge, rising = gain_edge(time, table.real("v(gain_low)"), table.real("v(vdd)")[0])
        centre, amplitude = tone_envelope(time, table.real("v(out_p)") - table.real("v(out_n)"),
                                          frequency)
        settle, final_db = gain_settling(centre, amplitude, t_edge)
        half_window = 0.5 * ENVELOPE_PERIODS / frequency
        before = (centre < t_edge - half_window) & (centre >= t_edge - half_window - GAIN_FINAL_S)
        if np.count_nonzero(before) < MIN_WINDOW_SAMPLES:
            raise DataError(f"{np.count_nonzero(before)} envelope points in the "
                            f"{1e9 * GAIN_FINAL_S:.4g} ns before the gain edge, "
                            f"expected at least {MIN_WINDOW_SAMPLES}")
        change = final_db - float(np.mean(ratio_db(amplitude[before], 1.0)))
        return settle, change, rising


def measure_settle(directory, frequency):
    to_low, drop, rising = settle_record(directory, "settle_to_low.txt", frequency)
    if not rising:
        raise MeasureError(os.path.join(directory, "settle_to_low.txt"),
                           "gain_low falls, expected it to rise into low gain")
    to_high, rise, rising = settle_record(directory, "settle_to_high.txt", frequency)
    if rising:
        raise MeasureError(os.path.join(directory, "settle_to_high.txt"),
                           "gain_low rises, expected it to fall into high gain")
    return finite({
        "settle_to_low_us":  1e6 * to_low,
        "settle_to_high_us": 1e6 * to_high,
        "gain_settle_us":    1e6 * max(to_low, to_high),
        "step_to_low_db":    -drop,
        "step_to_high_db":   rise,
    })

# ==============================================================================
# Command line
# ==============================================================================


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"measure: {' '.join(message.split())}", file=sys.stderr)
        sys.exit(1)


def positive_float(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a number above zero")
    return value


def positive_int(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number above zero")
    return value


def build_parser():
    parser = Parser(prog="python -m wesplit.measure",
                    description="Print balun figures from ngspice results.")
    kinds = parser.add_subparsers(dest="kind", required=True, metavar="KIND")
    directory = os.environ.get("SIGNOFF_DIR", ".")

    subparsers = {}
    for kind in ("ac", "sp", "noise", "ripple", "current", "function", "step", "compression",
                 "gainstep", "tone", "settle"):
        subparsers[kind] = kinds.add_parser(kind)
        subparsers[kind].add_argument("--dir", dest="directory", default=directory)

    subparsers["noise"].add_argument("--rs", type=positive_float, default=SOURCE_OHMS)
    subparsers["noise"].add_argument("--t0", type=positive_float, default=290.0)
    subparsers["current"].add_argument("--off", type=positive_float, nargs=2, default=(30e-9, 45e-9))
    subparsers["current"].add_argument("--on", type=positive_float, nargs=2, default=(1.05e-6, 1.15e-6))
    subparsers["function"].add_argument("--freq", type=positive_float, default=CENTER_HZ)
    subparsers["function"].add_argument("--periods", type=positive_int, default=40)
    subparsers["step"].add_argument("--t-step", type=positive_float, default=1e-9)
    subparsers["step"].add_argument("--window", type=positive_float, default=2e-9)
    subparsers["compression"].add_argument("--freq", type=positive_float, default=CENTER_HZ)
    subparsers["compression"].add_argument("--periods", type=positive_int, default=20)
    subparsers["tone"].add_argument("--freq", type=positive_float, default=CENTER_HZ)
    subparsers["tone"].add_argument("--periods", type=positive_int, default=40)
    subparsers["settle"].add_argument("--freq", type=positive_float, default=CENTER_HZ)
    return parser


KINDS = {
    "ac":          lambda args: measure_ac(args.directory),
    "sp":          lambda args: measure_sp(args.directory),
    "noise":       lambda args: measure_noise(args.directory, args.rs, args.t0),
    "ripple":      lambda args: measure_ripple(args.directory),
    "current":     lambda args: measure_current(args.directory, args.off, args.on),
    "function":    lambda args: measure_function(args.directory, args.freq, args.periods),
    "step":        lambda args: measure_step(args.directory, args.t_step, args.window),
    "compression": lambda args: measure_compression(args.directory, args.freq, args.periods),
    "gainstep":    lambda args: measure_gainstep(args.directory),
    "tone":        lambda args: measure_tone(args.directory, args.freq, args.periods),
    "settle":      lambda args: measure_settle(args.directory, args.freq),
}


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        figures = KINDS[args.kind](args)
    except MeasureError as error:
        problem = " ".join(error.problem.split())
        print(f"measure: {error.path}: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
