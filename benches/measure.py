#!/usr/bin/env python3
import argparse
import cmath
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# SETTINGS
RELEASE_DELAY = 0.3e-6
MIN_PERIODS = 2
# the tone, blocker and external-tone runs end one IF period after the window opens
TONE_PERIODS = 1
FIT_POINTS_PER_PERIOD = 1000
MIN_RAW_POINTS_PER_PERIOD = 20
LO_POINTS_PER_PERIOD = 40
BIAS_TOLERANCE = 1e-3
BIAS_FINAL_SPAN = 0.5e-6
WAKE_TOLERANCE = 10e-3
WAKE_FINAL_SPAN = 0.2e-6
IDD_SPAN = 0.5e-6
LOOPBACK_HARMONICS = 31
IMAGE_FLOOR_DB = -200


class MeasureError(Exception):
    pass


# INPUT FILES
def read_params(folder, file_name, names, non_negative=()):
    path = Path(folder) / file_name
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")

    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        name = name.strip()
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name or len(name.split()) != 1 or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: expected 'name = number', found {line.strip()!r}")
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    for name in names:
        if values[name] < 0 or (values[name] == 0 and name not in non_negative):
            raise MeasureError(f"{path}: {name} = {values[name]} must be positive")
    return {name: values[name] for name in names}


@dataclass
class Table:
    name: str
    time: np.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _first_bad_row(path, lines, width):
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"{path}:{number}: {len(fields)} fields where the header names {width}"
        for field in fields:
            if not _is_number(field):
                return f"{path}:{number}: {field!r} is not a number"
    return f"{path}: rows do not match the header"


def read_table(folder, file_name, names):
    path = Path(folder) / file_name
    if not path.is_file():
        raise MeasureError(f"{path}: file missing")

    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: the first line holds no vector names (wr_vecnames unset?)")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: a vector name repeats in the header")

    # Name lookup, also as v(name) for a node saved without a let
    indices = {}
    for name in names:
        for candidate in (name, f"v({name})"):
            if candidate in header[1:]:
                indices[name] = header.index(candidate)
                break
        else:
            raise MeasureError(f"{path}: no column {name} (header: {' '.join(header)})")

    try:
        data = np.loadtxt(lines[1:], ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(_first_bad_row(path, lines, len(header))) from None
    if data.shape[1] != len(header):
        raise MeasureError(_first_bad_row(path, lines, len(header)))
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    finite = np.all(np.isfinite(data), axis=1)
    if not finite.all():
        raise MeasureError(f"{path}: data row {np.argmin(finite) + 1} holds a value that is not finite")

    time = data[:, 0]
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}: {header[0]} goes backwards after data row {backwards[0] + 1}")
    if time[-1] <= time[0]:
        raise MeasureError(f"{path}: {header[0]} spans no time")
    return Table(file_name, time, {name: data[:, index] for name, index in indices.items()})


# WAVEFORM HELPERS
def crossing_times(time, signal, level, rising):
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = signal[index], signal[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def release_time(table, vdd):
    falls = crossing_times(table.time, table["rst"], vdd / 2, rising=False)
    if falls.size == 0:
        raise MeasureError(f"{table.name}: rst never falls through vdd/2, so there is no reset release")
    return falls[-1]


def window_mean(time, signal, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"averaging span {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the data")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def moving_average(time, signal, frequency):
    # Trapezoid weights over exactly one period, so every harmonic of it cancels
    step = 1 / (frequency * LO_POINTS_PER_PERIOD)
    count = int((time[-1] - time[0]) / step) + 1
    if count <= LO_POINTS_PER_PERIOD:
        raise MeasureError("the data is shorter than one LO period")
    grid = time[0] + np.arange(count) * step
    samples = np.interp(grid, time, signal)
    kernel = np.ones(LO_POINTS_PER_PERIOD + 1)
    kernel[[0, -1]] = 0.5
    kernel /= LO_POINTS_PER_PERIOD
    average = np.convolve(samples, kernel, mode="valid")
    middle = slice(LO_POINTS_PER_PERIOD // 2, LO_POINTS_PER_PERIOD // 2 + average.size)
    return grid[middle], samples[middle], average


def db(ratio, label):
    if not ratio > 0:
        raise MeasureError(f"{label}: no tone at the IF")
    return 20 * math.log10(ratio)


def wrap_degrees(angle):
    return 180 - (180 - angle) % 360


def quadrature_components(phasor_i, phasor_q):
    """Wanted and image amplitudes of I + jQ, with Q lagging I by 90 degrees in an ideal pair."""
    return abs(phasor_i + 1j * phasor_q) / 2, abs(phasor_i - 1j * phasor_q) / 2


def quadrature_db(phasor_i, phasor_q, vav, label):
    """Wanted and image gains over vav. A perfect pair has no image at all, so the image is held
    at IMAGE_FLOOR_DB rather than failing; a missing wanted component still fails."""
    wanted, image = quadrature_components(phasor_i, phasor_q)
    image_db = 20 * math.log10(image / vav) if image > 0 else IMAGE_FLOOR_DB
    return db(wanted / vav, f"{label} wanted"), max(image_db, IMAGE_FLOOR_DB)


# TONE FIT
@dataclass
class Tone:
    amplitude: float
    phase: float
    offset: float
    slope: float
    start: float
    stop: float

    @property
    def phasor(self):
        return self.amplitude * cmath.exp(1j * self.phase)


def fit_tone(time, signal, frequency, start, label, harmonics=1, periods=None):
    """DC, slope and the IF sine with its harmonics, over every whole IF period from start to
    the end of the data (at least MIN_PERIODS), or over exactly the first `periods` of them."""
    period = 1 / frequency
    end = time[-1]
    if start < time[0]:
        raise MeasureError(f"{label}: the window starts at {start * 1e6:.3f} us, before the data")
    available = math.floor((end - start) / period + 1e-9)
    needed = MIN_PERIODS if periods is None else periods
    if available < needed:
        raise MeasureError(
            f"{label}: {available} whole IF periods from {start * 1e6:.3f} us to the end of data "
            f"at {end * 1e6:.3f} us, at least {needed} are needed"
        )
    if periods is None:
        periods = available
    stop = min(start + periods * period, end)
    raw_points = np.count_nonzero((time >= start) & (time <= stop))
    if raw_points < MIN_RAW_POINTS_PER_PERIOD * periods:
        raise MeasureError(f"{label}: only {raw_points} data points over {periods} IF periods")

    # Uniform resample, then DC, slope and the IF sine together
    count = periods * FIT_POINTS_PER_PERIOD
    span = stop - start
    grid = start + (np.arange(count) + 0.5) * span / count
    samples = np.interp(grid, time, signal)
    omega = 2 * math.pi * frequency
    columns = [np.ones(count), (grid - 0.5 * (start + stop)) / span]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * omega * grid), np.sin(order * omega * grid)]
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, samples, rcond=None)
    if rank < basis.shape[1] or not np.all(np.isfinite(coefficients)):
        raise MeasureError(f"{label}: the least-squares fit failed")
    offset, slope, cosine, sine = coefficients[:4]
    return Tone(math.hypot(cosine, sine), math.atan2(-sine, cosine), offset, slope / span, start, stop)


def fit_channels(table, frequency, start, note="", harmonics=1, periods=None):
    return tuple(
        fit_tone(table.time, table[column], frequency, start, f"{table.name} {column}{note}", harmonics,
                 periods)
        for column in ("bbi", "bbq")
    )


# TONE
def measure_tone(folder):
    params = read_params(folder, "tone.par", ("vav", "fif", "vdd"))
    table = read_table(folder, "tone.dat", ("bbi", "bbq", "rst"))
    start = release_time(table, params["vdd"]) + RELEASE_DELAY
    tone_i, tone_q = fit_channels(table, params["fif"], start, periods=TONE_PERIODS)

    gain_i = db(tone_i.amplitude / params["vav"], "tone.dat bbi")
    gain_q = db(tone_q.amplitude / params["vav"], "tone.dat bbq")
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_min_db": min(gain_i, gain_q),
        "phase_error_deg": wrap_degrees(math.degrees(tone_i.phase - tone_q.phase) - 90),
        "slope_i": tone_i.slope,
        "slope_q": tone_q.slope,
        "window_us": (tone_i.stop - tone_i.start) * 1e6,
    }


# BLOCKER
GATE_COLUMNS = ("lip", "lin", "lqp", "lqn", "rfp", "rfn", "mip", "min", "mqp", "mqn")
BLOCKER_COLUMNS = ("bbi", "bbq", "rst", "vblo", "vcm", "sumi", "sumq") + GATE_COLUMNS
# the -5 dBm carrier aligned with I, with Q and at the model's worst phase off them, then 0 dBm
CARRIER_RUNS = ("i5", "q5", "w5", "i0", "q0")
# gate and the two terminals of each switch, as in mixer_quad
SWITCHES = tuple((gate + "p", "rfp", mix + "p") for gate, mix in (("li", "mi"), ("lq", "mq"))) + \
    tuple((gate + "p", "rfn", mix + "n") for gate, mix in (("li", "mi"), ("lq", "mq"))) + \
    tuple((gate + "n", "rfp", mix + "n") for gate, mix in (("li", "mi"), ("lq", "mq"))) + \
    tuple((gate + "n", "rfn", mix + "p") for gate, mix in (("li", "mi"), ("lq", "mq")))


@dataclass
class BlockerRun:
    gain_i: float
    gain_q: float
    start: float
    settle: float
    ripple: float
    gate_over_channel: float
    wanted: float
    image: float


def gate_over_channel(table, start, stop):
    """Highest gate voltage of any switch over the lower of its two terminals in the window."""
    inside = (table.time >= start) & (table.time <= stop)
    if not inside.any():
        raise MeasureError(f"{table.name}: no samples between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return max(float(np.max(table[gate][inside] - np.minimum(table[a][inside], table[b][inside])))
               for gate, a, b in SWITCHES)


def settle_time(table, column, frequency):
    end = table.time[-1]
    final = window_mean(table.time, table[column], end - BIAS_FINAL_SPAN, end)
    grid, _, average = moving_average(table.time, table[column], frequency)
    outside = np.nonzero(np.abs(average - final) > BIAS_TOLERANCE)[0]
    if outside.size == 0:
        return grid[0]
    if outside[-1] + 1 == grid.size:
        return end
    return grid[outside[-1] + 1]


def blocker_run(table, params, carrier):
    start = release_time(table, params["vdd"]) + RELEASE_DELAY
    settle = 0.0
    note = ""
    if carrier:
        settle = max(settle_time(table, column, params["flo"]) for column in ("vblo", "vcm"))
        if settle > start:
            start = settle
            note = f" (window after vblo and vcm settle at {settle * 1e6:.3f} us)"
    tone_i, tone_q = fit_channels(table, params["fif"], start, note, periods=TONE_PERIODS)

    for column, tone in (("bbi", tone_i), ("bbq", tone_q)):
        if abs(tone.slope) > params["slope_max"]:
            raise MeasureError(
                f"{table.name} {column}: fitted slope {tone.slope:.4g} V/s exceeds "
                f"slope_max {params['slope_max']:.4g} V/s"
            )

    # 2 fLO ripple at the OTA gates
    ripple = 0.0
    for column in ("sumi", "sumq"):
        grid, samples, average = moving_average(table.time, table[column], params["flo"])
        inside = (grid >= tone_i.start) & (grid <= tone_i.stop)
        if not inside.any():
            raise MeasureError(f"{table.name} {column}: no ripple samples in the window")
        ripple = max(ripple, float(np.max(np.abs(samples[inside] - average[inside]))))

    return BlockerRun(
        db(tone_i.amplitude / params["vav"], f"{table.name} bbi"),
        db(tone_q.amplitude / params["vav"], f"{table.name} bbq"),
        start,
        settle,
        ripple,
        gate_over_channel(table, tone_i.start, tone_i.stop),
        *quadrature_db(tone_i.phasor, tone_q.phasor, params["vav"], table.name),
    )


def blocker_runs(folder, params):
    """The reference and the carrier runs, each from its own waveform file."""
    offset = params["w5_offset_deg"]
    if offset >= 180 or offset == 90:
        raise MeasureError(f"w5_offset_deg = {offset:g} is not a phase between the alignments")
    reference = blocker_run(read_table(folder, "blk_ref.dat", BLOCKER_COLUMNS), params, carrier=False)
    runs = {name: blocker_run(read_table(folder, f"blk_{name}.dat", BLOCKER_COLUMNS), params, carrier=True)
            for name in CARRIER_RUNS}
    return reference, runs


def measure_blocker(folder):
    params = read_params(folder, "blocker.par", ("vav", "fif", "flo", "vdd", "slope_max", "w5_offset_deg"))
    reference, runs = blocker_runs(folder, params)

    drops = {
        name: max(reference.gain_i - run.gain_i, reference.gain_q - run.gain_q) for name, run in runs.items()
    }
    minus_5 = ("i5", "q5", "w5")
    components = {}
    for name, run in {"ref": reference, **runs}.items():
        components[f"wanted_{name}_db"] = run.wanted
        components[f"image_{name}_db"] = run.image
    return {
        "drop_db": max(drops[name] for name in minus_5),
        "drop_0dbm_db": max(drops["i0"], drops["q0"]),
        "drop_i5_db": drops["i5"],
        "drop_q5_db": drops["q5"],
        "drop_w5_db": drops["w5"],
        "drop_i0_db": drops["i0"],
        "drop_q0_db": drops["q0"],
        "gate_over_channel_v": max(runs[name].gate_over_channel for name in minus_5),
        "gain_ref_i_db": reference.gain_i,
        "gain_ref_q_db": reference.gain_q,
        "ripple_mv": 1e3 * max(runs[name].ripple for name in minus_5),
        "ripple_0dbm_mv": 1e3 * max(runs["i0"].ripple, runs["q0"].ripple),
        "settle_us": 1e6 * max(run.settle for run in runs.values()),
        "slope_max": params["slope_max"],
        "w5_offset_deg": params["w5_offset_deg"],
        "wanted_drop_db": max(reference.wanted - runs[name].wanted for name in minus_5),
        **components,
    }


# LOOPBACK
# rx_seq keys one injection path at a time: the Q path until 16 cycles after ready, then the
# I path for 16 cycles, and so on; each window is two IF periods
WINDOW_PERIODS = 2
SOLVE_CONDITION = 100


def path_windows(table, params, after):
    """Starts of the Q-path window and the I-path window: the first rise of key_i after a time
    opens the I window, and the two IF periods before it are the Q window. Each key must run in
    its own window and stay low in the other."""
    period = 1 / params["fif"]
    level = params["vdd"] / 2
    rises = crossing_times(table.time, table["keyi"], level, rising=True)
    rises = rises[rises >= after + WINDOW_PERIODS * period]
    if rises.size == 0 or rises[0] + WINDOW_PERIODS * period > table.time[-1]:
        raise MeasureError(f"{table.name}: no whole keyi window after {after * 1e6:.3f} us")
    starts = {"keyq": rises[0] - WINDOW_PERIODS * period, "keyi": rises[0]}
    for column, start in starts.items():
        other = "keyi" if column == "keyq" else "keyq"
        inside = (table.time > start) & (table.time < start + WINDOW_PERIODS * period)
        if not np.any(table[column][inside] > level):
            raise MeasureError(f"{table.name}: {column} is not keyed in its window at {start * 1e6:.3f} us")
        if np.any(table[other][inside] > level):
            raise MeasureError(f"{table.name}: {other} is keyed inside the {column} window at {start * 1e6:.3f} us")
    return starts


def channel_gains(q_path, i_path, vinj_q, vinj_i):
    """Each channel's loopback gain from its amplitudes in both windows, whatever the paths'
    landing angles. With path P at angle a_P from the I axis, the I and Q amplitudes are
    G_I V_P cos a_P and G_Q V_P sin a_P, so (x_P / V_P)^2 u + (y_P / V_P)^2 v = 1 for both paths,
    with u = 1/G_I^2 and v = 1/G_Q^2. Where the two paths do not tell the channels apart (a dead
    channel, or both paths on one axis), each gain is taken as the RSS of its two amplitudes over
    the nominals, which is exact for paths on their own axes."""
    rows = np.array([[(x / v) ** 2, (y / v) ** 2] for (x, y), v in ((q_path, vinj_q), (i_path, vinj_i))])
    direct = np.sqrt(np.sum(rows, axis=0))
    if np.linalg.cond(rows) < SOLVE_CONDITION:
        solved = np.linalg.solve(rows, np.ones(2))
        if np.all(solved > 0):
            return tuple(1 / np.sqrt(solved)), True
    return tuple(direct), False


def channel_errors(external, q_path, i_path, params, label):
    """Each channel's loopback gain, solved from the Q-path and I-path amplitudes over the
    nominal injections, less its own external-tone gain, with the gains."""
    gain_i = db(external[0].amplitude / params["vav"], f"{label} external bbi")
    gain_q = db(external[1].amplitude / params["vav"], f"{label} external bbq")
    (loop_i, loop_q), solved = channel_gains(q_path, i_path, params["vinj_q"], params["vinj_i"])
    loop_i = db(loop_i, f"{label} loopback bbi")
    loop_q = db(loop_q, f"{label} loopback bbq")
    return {"gain_i": gain_i, "gain_q": gain_q, "loop_i": loop_i, "loop_q": loop_q,
            "error_i": loop_i - gain_i, "error_q": loop_q - gain_q, "solved": solved}


def worse(*errors):
    return max(errors, key=abs)


def measure_loopback(folder):
    params = read_params(folder, "loopback.par", ("vav", "vinj_i", "vinj_q", "fif", "vdd"))
    external = read_table(folder, "lb_ext.dat", ("bbi", "bbq", "rst"))
    start = release_time(external, params["vdd"]) + RELEASE_DELAY
    external_i, external_q = fit_channels(external, params["fif"], start, periods=TONE_PERIODS)

    injected = read_table(folder, "lb_inj.dat", ("bbi", "bbq", "rst", "keyi", "keyq"))
    after = release_time(injected, params["vdd"]) + RELEASE_DELAY
    windows = {}
    for path, begin in path_windows(injected, params, after).items():
        # the keyed square wave's harmonics leak into the slope term, so they are fitted too
        tones = fit_channels(injected, params["fif"], begin, f" ({path} window)", LOOPBACK_HARMONICS,
                             WINDOW_PERIODS)
        windows[path] = tuple(tone.amplitude for tone in tones)

    channels = channel_errors((external_i, external_q), windows["keyq"], windows["keyi"], params, "lb")
    gain_i, gain_q = channels["gain_i"], channels["gain_q"]
    gain_external = 10 * math.log10((10 ** (gain_i / 10) + 10 ** (gain_q / 10)) / 2)
    gain_loopback = db(math.hypot(*windows["keyq"]) / params["vinj_q"], "lb_inj.dat (keyq window)")
    return {
        "gain_ext_db": gain_external,
        "gain_lb_db": gain_loopback,
        "error_db": gain_loopback - gain_external,
        "error_i_db": channels["error_i"],
        "error_q_db": channels["error_q"],
        "channel_error_db": worse(channels["error_i"], channels["error_q"]),
        "channel_gain_min_db": min(channels["loop_i"], channels["loop_q"]),
        "channels_solved": float(channels["solved"]),
        "q_path_angle_deg": math.degrees(math.atan2(windows["keyq"][1], windows["keyq"][0])),
        "i_path_angle_deg": math.degrees(math.atan2(windows["keyi"][1], windows["keyi"][0])),
    }


# LO TOLERANCE
# Each run starts with the LO 1 dB low and steps it 1 dB high at an LO zero crossing; every fit
# takes one IF period, at least LO_SETTLE after the step (the second period of a key window)
LO_SETTLE = 0.45e-6


def step_windows(table, params, after, step):
    """The second IF period of the Q-path and I-path windows of the key pair before the LO step
    and of the pair after it."""
    period = 1 / params["fif"]
    before = path_windows(table, params, after)
    pair_end = before["keyi"] + WINDOW_PERIODS * period
    after_step = path_windows(table, params, pair_end - period / 2)
    if abs(after_step["keyq"] - pair_end) > period / 4:
        raise MeasureError(f"{table.name}: the key pair after the LO step does not follow the first pair")
    fits = {"low": {path: start + period for path, start in before.items()},
            "high": {path: start + period for path, start in after_step.items()}}
    if max(fits["low"].values()) + period > step:
        raise MeasureError(f"{table.name}: the first key pair ends after the LO step at {step * 1e6:.3f} us")
    if min(fits["high"].values()) < step + LO_SETTLE:
        raise MeasureError(f"{table.name}: a window opens less than {LO_SETTLE * 1e6:g} us after the LO step")
    return fits


def measure_lo_tolerance(folder):
    params = read_params(folder, "lo_tolerance.par",
                         ("vav", "vinj_i", "vinj_q", "fif", "vdd", "t_step_ext", "t_step_inj"))
    period = 1 / params["fif"]

    external = read_table(folder, "lt_ext.dat", ("bbi", "bbq", "rst"))
    start = release_time(external, params["vdd"]) + RELEASE_DELAY
    if start + period > params["t_step_ext"]:
        raise MeasureError("lt_ext.dat: the window at the low LO ends after the LO step")
    tones = {"low": fit_channels(external, params["fif"], start, " (LO low)", periods=1),
             "high": fit_channels(external, params["fif"], params["t_step_ext"] + LO_SETTLE, " (LO high)",
                                  periods=1)}

    injected = read_table(folder, "lt_inj.dat", ("bbi", "bbq", "rst", "keyi", "keyq"))
    after = release_time(injected, params["vdd"]) + RELEASE_DELAY
    figures = {}
    errors = []
    for level, starts in step_windows(injected, params, after, params["t_step_inj"]).items():
        windows = {path: tuple(tone.amplitude for tone in fit_channels(
                       injected, params["fif"], begin, f" ({path} window, LO {level})", LOOPBACK_HARMONICS, 1))
                   for path, begin in starts.items()}
        channels = channel_errors(tones[level], windows["keyq"], windows["keyi"], params, f"LO {level}")
        for name in ("gain_i", "gain_q", "error_i", "error_q"):
            figures[f"{name}_{level}_db"] = channels[name]
        errors += [channels["error_i"], channels["error_q"]]
    figures["channel_error_db"] = worse(*errors)
    return figures


# WAKE-UP
def last_excursion(time, signal, final, tolerance):
    excess = np.abs(signal - final) - tolerance
    outside = np.nonzero(excess > 0)[0]
    if outside.size == 0:
        return -math.inf
    last = outside[-1]
    if last + 1 == time.size:
        return time[-1]
    fraction = excess[last] / (excess[last] - excess[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def settled_after(table, columns, tolerance, edge):
    """Time from edge until the last of columns stays within tolerance of its final mean."""
    time = table.time
    end = time[-1]
    latest = 0.0
    for column in columns:
        final = window_mean(time, table[column], end - WAKE_FINAL_SPAN, end)
        excursion = last_excursion(time, table[column], final, tolerance)
        if excursion > end - WAKE_FINAL_SPAN:
            raise MeasureError(f"{table.name} {column}: still more than {tolerance * 1e3:g} mV"
                               f" from final in the last {WAKE_FINAL_SPAN * 1e6:g} us")
        latest = max(latest, excursion - edge)
    return latest


def measure_wakeup(folder):
    params = read_params(folder, "wakeup.par", ("vdd",))
    table = read_table(folder, "wake.dat", ("cmi", "cmq", "idd", "en", "vblo", "vcm"))
    time = table.time
    end = time[-1]

    rises = crossing_times(time, table["en"], params["vdd"] / 2, rising=True)
    if rises.size == 0:
        raise MeasureError("wake.dat: en never rises through vdd/2, so there is no enable edge")
    edge = rises[0]
    if end - IDD_SPAN < edge or end - WAKE_FINAL_SPAN < edge:
        raise MeasureError(f"wake.dat: the data ends {(end - edge) * 1e6:.3f} us after the enable edge")

    wake = settled_after(table, ("cmi", "cmq"), WAKE_TOLERANCE, edge)
    # the bias lines that set the switch overdrive, within 1 mV of final (DR11)
    bias = settled_after(table, ("vblo", "vcm"), BIAS_TOLERANCE, edge)

    idd = window_mean(time, table["idd"], end - IDD_SPAN, end)
    if idd <= 0:
        raise MeasureError(f"wake.dat idd: mean {idd:.4g} A is not a positive supply current")
    ipd = window_mean(time, table["idd"], 0.5 * (time[0] + edge), edge)
    return {"wake_us": wake * 1e6, "bias_us": bias * 1e6, "idd_ma": idd * 1e3, "ipd_ua": ipd * 1e6}


# COMMAND LINE
SUBCOMMANDS = {
    "tone": measure_tone,
    "blocker": measure_blocker,
    "loopback": measure_loopback,
    "lo_tolerance": measure_lo_tolerance,
    "wakeup": measure_wakeup,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures from the waveforms that a bench wrote.")
    parser.add_argument("subcommand", choices=SUBCOMMANDS)
    parser.add_argument("--dir", help="run folder, in place of $SIGNOFF_DIR")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure.py {args.subcommand}: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        figures = SUBCOMMANDS[args.subcommand](Path(folder))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure.py {args.subcommand}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
