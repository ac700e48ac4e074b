import argparse
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

PERIOD = 31.25e-6
READ_LEAD = 0.5e-6
VO = 1.0
FRAME_PERIODS = 8

# the count may reach the specification's 24 cycles with four reads after it
SETTLING_READS = 28
SETTLING_FIT_FIRST = 10
SETTLING_BAND = 0.01
# rms departure from the fit, a hundredth of the 1% band of a 0.25 V step
SETTLING_MISFIT = 25e-6
SELFTEST_BASELINE_CYCLES = 3
SELFTEST_FIT_FRAMES = (3, 6)
SELFTEST_MIN_SHIFT = 2e-3
STARTUP_FINAL_READS = 5
STARTUP_FIT_READS = 10
STARTUP_VM_BAND = 0.01
STARTUP_VM_TOLERANCE = 5e-3
STARTUP_MIN_TRAVEL = 1.0
STARTUP_MISFIT = SETTLING_MISFIT
STARTUP_REFERENCE_BAND = 0.10
STARTUP_MIN_VM = 0.05
OFFSET_FIT_FIRST = 2
OFFSET_FIT_READS = 5
OFFSET_MIN_DISTANCE = 5e-3
# The loop bench starts 20 mV from the answer of its first pair, so half of that must be
# travelled there; after the swap it travels 0.5 Vo, so 100 mV must be.
LOOP_MIN_TRAVEL = {"pos": 0.01, "neg": 0.1}
# The first update from the preset state is not yet geometric. After the swap the first
# updates may clip at OTA1's swing, and the ratio still depends on the error until it is
# under about 100 mV, so the second half's fit starts eight updates later.
LOOP_FIT_FIRST = {"pos": 2, "neg": 8}
LOOP_FIT_READS = {"pos": 8, "neg": 10}
# rms departure from the fit, well under the 5 uV of Vm that 1e-5 of gain is
LOOP_MISFIT = 1e-6
BIAS_BAND = 0.10
BIAS_MIN_REFERENCE = 0.02
BIAS_OFF_FRACTION = 0.01
BIAS_SUPPLY_DIP = 0.99
BIAS_HOLD = 5e-6

# 1 - a for a loop coefficient between 0.1 and 0.5
RATIO_RANGE = (0.5, 0.9)
GEOMETRIC_MISFIT = 0.05
STEP_FLOOR = 1e-6

WAVE_COLUMNS = ("time", "v(clk)", "v(vout)", "v(vcm)")


class MeasureError(ValueError):
    """A record or setting that no figure can be measured from."""


@dataclass(frozen=True)
class Sensor:
    mass: float = 0.57e-6
    damping: float = 10.31e-3
    stiffness: float = 150.0
    gap: float = 3.1e-6
    c0: float = 4.83e-12
    cscale: float = 1.0


# record reading

def _column_key(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_waveform(path, columns):
    """Read a wrdata file (wr_singlescale, wr_vecnames) into arrays by column name.

    A column ``v(net)`` also matches a header entry ``net``, because ngspice writes
    a bare node name when the deck asked for one.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0][1].split()
    if _column_key(header[0]) != "time":
        raise MeasureError(f"{path}: first column is '{header[0]}', not time "
                           "(written without wr_singlescale and wr_vecnames?)")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    keys = [_column_key(name) for name in header]
    wanted = []
    for column in columns:
        key = _column_key(column)
        if key not in keys:
            raise MeasureError(f"{path}: column '{column}' missing (has {' '.join(header)})")
        wanted.append(keys.index(key))

    width = len(header)
    values = np.empty((len(rows), width))
    for row, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, "
                               f"expected {width}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric: {line.strip()[:80]}") from None

    bad = ~np.isfinite(values)
    if bad.any():
        row, col = np.argwhere(bad)[0]
        raise MeasureError(f"{path}: line {rows[row][0]} has a non-finite value in '{header[col]}'")
    steps = np.diff(values[:, 0])
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: time does not increase at line {rows[row][0]} "
                           "(too few digits? set numdgt before wrdata)")

    return {column: values[:, index].copy() for column, index in zip(columns, wanted)}


def load(directory, name, columns=WAVE_COLUMNS):
    return read_waveform(Path(directory) / name, columns)


# clock and held values

def _crossings(time, signal, level):
    above = signal >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    t0, t1 = time[index], time[index + 1]
    y0, y1 = signal[index], signal[index + 1]
    at = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
    rising = ~above[index]
    return at, rising


@dataclass
class Clock:
    rising: np.ndarray
    falling: np.ndarray

    @classmethod
    def from_record(cls, time, clk):
        top = float(np.max(clk))
        if top <= 0:
            raise MeasureError("clock record never goes high")
        at, rising = _crossings(time, clk, 0.5 * top)
        if not rising.any() or rising.all():
            raise MeasureError("clock record has no whole cycle")
        return cls(rising=at[rising], falling=at[~rising])

    def hold_start(self, falling_edge):
        earlier = self.rising[self.rising < falling_edge]
        return earlier[-1] if earlier.size else None


def vm_of(wave):
    return wave["v(vout)"] - wave["v(vcm)"]


def held_values(time, clk, vm):
    """Vm 0.5 us before each falling CLK edge, as (read times, values)."""
    clock = Clock.from_record(time, clk)
    reads = []
    for edge in clock.falling:
        read = edge - READ_LEAD
        start = clock.hold_start(edge)
        if read < time[0] or (start is not None and read <= start):
            continue
        reads.append(read)
    reads = np.array(reads)
    if reads.size == 0:
        raise MeasureError("no HOLD half in the record")
    return reads, np.interp(reads, time, vm)


def mid_hold_values(time, clk, vm):
    clock = Clock.from_record(time, clk)
    reads = []
    for edge in clock.falling:
        start = clock.hold_start(edge)
        if start is not None:
            reads.append(0.5 * (start + edge))
    reads = np.array(reads)
    if reads.size == 0:
        raise MeasureError("no whole HOLD half in the record")
    return reads, np.interp(reads, time, vm)


def window_mean(time, signal, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                        [np.interp(stop, time, signal)]))
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / (2 * (stop - start)))


def last_cycle_mean(time, clk, vm):
    """Mean of Vm over the last whole clock period, HOLD start to HOLD start."""
    clock = Clock.from_record(time, clk)
    if clock.rising.size < 2:
        raise MeasureError("no whole clock cycle in the record")
    return window_mean(time, vm, clock.rising[-2], clock.rising[-1])


# convergence of the loop

@dataclass
class Convergence:
    limit: float
    ratio: float
    distance: float
    misfit: float


def geometric_convergence(values, what, tolerance=None):
    """Fit values[k] = limit + distance * ratio**k to consecutive held values.

    The ratio is the loop's 1 - a, so a record whose values do not shrink towards a
    limit at that rate (frozen, drifting, or never updated) is refused. A tolerance in
    volts also refuses a record whose rms departure from the fit exceeds it.
    """
    values = np.asarray(values, dtype=float)
    if values.size < 4:
        raise MeasureError(f"{what}: {values.size} held values, at least 4 needed for a fit")
    steps = np.diff(values)
    if np.max(np.abs(steps[:-1])) < STEP_FLOOR:
        raise MeasureError(f"{what}: Vm never changes, so the loop did not update")
    power = float(np.dot(steps[:-1], steps[:-1]))
    ratio = float(np.dot(steps[:-1], steps[1:]) / power)
    low, high = RATIO_RANGE
    if not low <= ratio <= high:
        raise MeasureError(f"{what}: successive updates shrink by {ratio:.4g}, outside "
                           f"{low} to {high}, so the loop does not converge as it should")
    basis = np.column_stack((np.ones(values.size), ratio ** np.arange(values.size)))
    (limit, distance), *_ = np.linalg.lstsq(basis, values, rcond=None)
    misfit = float(np.sqrt(np.mean((values - basis @ (limit, distance)) ** 2)))
    if misfit > GEOMETRIC_MISFIT * abs(distance):
        raise MeasureError(f"{what}: held values depart from a geometric convergence by "
                           f"{1e3 * misfit:.3g} mV rms against {1e3 * abs(distance):.3g} mV")
    if tolerance is not None and misfit > tolerance:
        raise MeasureError(f"{what}: held values depart from a geometric convergence by "
                           f"{1e6 * misfit:.3g} uV rms, at most {1e6 * tolerance:.3g} uV allowed")
    return Convergence(float(limit), ratio, float(distance), misfit)


def settled_fit(held, first, reads, what, tolerance=None):
    """Geometric limit of the held values from index first on, of which there must be
    at least reads."""
    tail = np.asarray(held, dtype=float)[first:]
    if tail.size < reads:
        raise MeasureError(f"{what}: {tail.size} held values from read {first} on, "
                           f"at least {reads} needed")
    return geometric_convergence(tail, what, tolerance)


def require_travel(held, final, minimum, what):
    travel = float(np.max(np.abs(held - final)))
    if travel < minimum:
        raise MeasureError(f"{what}: Vm stays within {1e3 * travel:.4g} mV of its final value, "
                           f"at least {1e3 * minimum:.4g} mV expected, so the loop did not update")
    return travel


# loop and offset

def loop_figures(positive, negative, vo=VO):
    """Settled Vm of each half as the limit of its held values, beside the last held
    value and the last cycle's mean."""
    figures = {}
    settled = {}
    held = {}
    mid = {}
    for label, sign, wave in (("pos", "+", positive), ("neg", "-", negative)):
        vm = vm_of(wave)
        values = held_values(wave["time"], wave["v(clk)"], vm)[1]
        what = f"x = {sign}0.25"
        require_travel(values, values[-1], LOOP_MIN_TRAVEL[label], what)
        fit = settled_fit(values, LOOP_FIT_FIRST[label], LOOP_FIT_READS[label], what, LOOP_MISFIT)
        require_travel(values, fit.limit, LOOP_MIN_TRAVEL[label], what)
        settled[label] = fit.limit
        held[label] = float(values[-1])
        mid[label] = mid_hold_values(wave["time"], wave["v(clk)"], vm)[1][-1]
        figures[f"vm_{label}_mv"] = 1e3 * fit.limit
        figures[f"held_{label}_mv"] = 1e3 * held[label]
        figures[f"mean_{label}_mv"] = 1e3 * last_cycle_mean(wave["time"], wave["v(clk)"], vm)
        figures[f"ratio_{label}"] = fit.ratio
        figures[f"misfit_{label}_uv"] = 1e6 * fit.misfit
    figures["vm_error_mv"] = 1e3 * abs(settled["pos"] - 0.25 * vo)
    figures["gain"] = (settled["pos"] - settled["neg"]) / (0.5 * vo)
    figures["gain_held"] = (held["pos"] - held["neg"]) / (0.5 * vo)
    figures["gain_mid_hold"] = (mid["pos"] - mid["neg"]) / (0.5 * vo)
    return figures


def split_at_swap(wave):
    """The two halves of a loop record, before and after the pair swap."""
    at = step_time(wave["time"], wave["v(swap)"])
    before = wave["time"] < at
    if before.all() or not before.any():
        raise MeasureError("pair swap lies outside the record")
    return ({name: values[before] for name, values in wave.items()},
            {name: values[~before] for name, values in wave.items()})


def offset_figures(wave):
    """Offset as the limit that the held values converge to from the run's start.

    The sequencer's first SAMPLE comes after the second read, and the update from the
    preset state is not yet geometric, so the fit begins at OFFSET_FIT_FIRST. The start
    is the read before the first update, since the first read can still carry the
    transient that replaces a failed operating point.
    """
    vm = vm_of(wave)
    held = held_values(wave["time"], wave["v(clk)"], vm)[1]
    fit = settled_fit(held, OFFSET_FIT_FIRST, OFFSET_FIT_READS, "offset")
    start = float(held[OFFSET_FIT_FIRST - 1]) - fit.limit
    if abs(start) < OFFSET_MIN_DISTANCE:
        raise MeasureError(f"offset: the run starts {1e3 * abs(start):.3g} mV from its limit, "
                           f"at least {1e3 * OFFSET_MIN_DISTANCE:.3g} mV expected")
    return {
        "vm_abs_mv": 1e3 * abs(fit.limit),
        "vm_mv": 1e3 * fit.limit,
        "last_mv": 1e3 * float(held[-1]),
        "start_mv": 1e3 * start,
        "ratio": fit.ratio,
        "mean_mv": 1e3 * last_cycle_mean(wave["time"], wave["v(clk)"], vm),
    }


# settling

def step_time(time, signal):
    first, last = signal[0], signal[-1]
    if first == last:
        raise MeasureError("position input has no step")
    at, _ = _crossings(time, signal, 0.5 * (first + last))
    return float(at[0])


def _settling(after, initial, band_fraction):
    after = np.asarray(after, dtype=float)
    if after.size < SETTLING_READS:
        raise MeasureError(f"only {after.size} held values after the step, "
                           f"{SETTLING_READS} needed")
    after = after[:SETTLING_READS]
    if np.ptp(after) == 0:
        raise MeasureError("Vm did not move after the step")
    fit = settled_fit(after, SETTLING_FIT_FIRST - 1, SETTLING_READS - SETTLING_FIT_FIRST + 1,
                      "settling", SETTLING_MISFIT)
    band = band_fraction * abs(fit.limit - initial)
    if band == 0:
        raise MeasureError("Vm did not move after the step")
    outside = np.flatnonzero(np.abs(after - fit.limit) > band)
    cycles = 1 if outside.size == 0 else int(outside[-1]) + 2
    if cycles > SETTLING_READS:
        raise MeasureError(f"Vm never stays within the band of its final value in the "
                           f"{SETTLING_READS} cycles after the step")
    return cycles, fit


def settling_count(after, initial, band_fraction=SETTLING_BAND):
    """Cycles to settle and the final value, from the held values read after the
    step (cycle 1 first) and the last one read before it.

    The final value is the limit of the geometric convergence from cycle
    SETTLING_FIT_FIRST to cycle SETTLING_READS, and the count is the first cycle from
    which every read up to SETTLING_READS lies within the band around it.
    """
    cycles, fit = _settling(after, initial, band_fraction)
    return cycles, fit.limit


def settling_figures(wave, vo=VO):
    time = wave["time"]
    vm = vm_of(wave)
    xin = wave["v(xin)"]
    step = step_time(time, xin)
    reads, held = held_values(time, wave["v(clk)"], vm)
    before = held[reads < step]
    if before.size == 0:
        raise MeasureError("no held value before the step")
    initial = float(before[-1])
    after = held[reads > step]
    cycles, fit = _settling(after, initial, SETTLING_BAND)
    final = fit.limit

    # a loop that does not follow the step has no settling time worth printing
    expected = (xin[-1] - xin[0]) * vo
    require_travel(np.append(initial, after), final, 0.5 * abs(expected), "settling")
    if (final - initial) / expected < 0.5:
        raise MeasureError(f"Vm moved {1e3 * (final - initial):.4g} mV for a step of "
                           f"{1e3 * expected:.4g} mV")
    return {"cycles": cycles, "final_mv": 1e3 * final, "initial_mv": 1e3 * initial,
            "held_mv": 1e3 * float(after[SETTLING_READS - 1]), "ratio": fit.ratio,
            "misfit_uv": 1e6 * fit.misfit}


# self-test

def frame_phases(vdd, pol, vm, vo=VO, period=PERIOD, precharge=1e-6, force_halves=14,
                 frame_halves=16):
    """Gap voltages (E1 - PM, E2 - PM) through one test frame, as (seconds, v1, v2).

    FORCE puts one electrode on VDD and the proof mass on VSS. The precharge lifts the
    proof mass to VCM while the electrodes still sit on VDD and VSS. In HOLD both
    electrodes sit on VOUT and the proof mass on VCM, and in SAMPLE the proof mass is
    the virtual ground at VCM while the electrodes sit on the references.
    """
    if pol not in (0, 1):
        raise MeasureError(f"polarity must be 0 or 1, not {pol}")
    if not 0 <= force_halves <= frame_halves - 2:
        raise MeasureError("a test frame needs room for HOLD and SAMPLE after FORCE")
    half = 0.5 * period
    sign = 1 if pol == 1 else -1
    phases = [(force_halves * half, *((vdd, 0.0) if pol == 1 else (0.0, vdd))),
              (precharge, 0.5 * sign * vdd, -0.5 * sign * vdd),
              (half - precharge, vm, vm)]

    # frames shorter than nominal fill the rest with HOLD
    idle_halves = frame_halves - force_halves - 2
    if idle_halves:
        phases.append((idle_halves * half, vm, vm))

    phases.append((half, vo, -vo))
    return phases


def _selftest_run(vdd, pol, vo, sensor, period, precharge, force_halves, frame_halves,
                  frames, steps_per_half):
    half = 0.5 * period
    w0 = math.sqrt(sensor.stiffness / sensor.mass)
    q = sensor.stiffness / (sensor.damping * w0)
    scale = 0.5 * sensor.c0 * sensor.cscale / (sensor.stiffness * sensor.gap ** 2)

    def rates(x, u, v1, v2):
        load = scale * (v1 * v1 / ((1 - x) * (1 - x)) - v2 * v2 / ((1 + x) * (1 + x)))
        return w0 * u, w0 * (load - x - u / q)

    def advance(x, u, duration, v1, v2):
        steps = max(1, round(steps_per_half * duration / half))
        h = duration / steps
        for _ in range(steps):
            k1x, k1u = rates(x, u, v1, v2)
            k2x, k2u = rates(x + 0.5 * h * k1x, u + 0.5 * h * k1u, v1, v2)
            k3x, k3u = rates(x + 0.5 * h * k2x, u + 0.5 * h * k2u, v1, v2)
            k4x, k4u = rates(x + h * k3x, u + h * k3u, v1, v2)
            x += h * (k1x + 2 * k2x + 2 * k3x + k4x) / 6
            u += h * (k1u + 2 * k2u + 2 * k3u + k4u) / 6
        return x, u

    x = u = vm = 0.0
    start = end = 0.0
    for _ in range(frames):
        phases = frame_phases(vdd, pol, vm, vo, period, precharge, force_halves, frame_halves)
        for duration, v1, v2 in phases[:-1]:
            x, u = advance(x, u, duration, v1, v2)
        start = x
        x, u = advance(x, u, *phases[-1])
        end = x
        vm = end * vo
    return start, end


def selftest_sample_window(vdd, pol, vo=VO, cscale=1.0, sensor=None, period=PERIOD,
                           precharge=1e-6, force_halves=14, frame_halves=16, frames=24,
                           steps_per_half=200):
    """Normalised position at the start and at the end of the last SAMPLE."""
    sensor = replace(sensor or Sensor(), cscale=cscale)
    return _selftest_run(vdd, pol, vo, sensor, period, precharge, force_halves,
                         frame_halves, frames, steps_per_half)


def predict_selftest_shift(vdd, pol, vo=VO, cscale=1.0, **frame):
    """Vm shift in volts that the bridge reads in test mode, signed.

    The sensor's equation of motion is integrated over the nominal test frame
    until it repeats, and x is taken at the end of SAMPLE, where the bridge reads it.
    """
    _, end = selftest_sample_window(vdd, pol, vo=vo, cscale=cscale, **frame)
    return end * vo


def frame_reads(clock, reads, held, turn_on):
    """Frame start times and the value held just before each test frame's SAMPLE.

    The sequencer takes TEST at the first rising CLK edge after it rises, and each
    frame ends with one HOLD and one SAMPLE, so the read in the eighth HOLD of frame j
    carries j updates of the test mode.
    """
    edges = clock.rising[clock.rising > turn_on]
    starts = edges[::FRAME_PERIODS]
    values = []
    for start in starts:
        last_hold = start + (FRAME_PERIODS - 1) * PERIOD
        inside = (reads > last_hold) & (reads < last_hold + 0.5 * PERIOD)
        if not inside.any():
            break
        values.append(float(held[inside][-1]))
    return starts, np.array(values)


def electrode_overshoot(wave):
    """Largest excursion of E1 or E2 above VDD or below VSS, in volts, or 0 when both
    stay between the rails."""
    vdd = wave["v(vdd)"]
    beyond = [wave[name] - vdd for name in ("v(e1)", "v(e2)")]
    beyond += [-wave[name] for name in ("v(e1)", "v(e2)")]
    return max(0.0, float(np.max(beyond)))


def selftest_figures(wave, vdd, pol, cscale=1.0, vo=VO):
    time = wave["time"]
    vm = vm_of(wave)
    test = wave["v(test)"]
    top = float(np.max(test))
    if top <= 0:
        raise MeasureError("TEST never goes high")
    turn_on = float(_crossings(time, test, 0.5 * top)[0][0])

    reads, held = held_values(time, wave["v(clk)"], vm)
    before = held[reads < turn_on]
    if before.size < SELFTEST_BASELINE_CYCLES:
        raise MeasureError(f"only {before.size} held values before TEST, "
                           f"{SELFTEST_BASELINE_CYCLES} needed")
    if not (reads > turn_on).any():
        raise MeasureError("no held value after TEST")

    # The shift is the limit of the frames' geometric convergence, so no residue of
    # (1 - a)^n is left however few frames are run. The baseline is the value held
    # just before the first update in test mode.
    clock = Clock.from_record(time, wave["v(clk)"])
    starts, frames = frame_reads(clock, reads, held, turn_on)
    first, last = SELFTEST_FIT_FRAMES
    if frames.size <= last:
        raise MeasureError(f"only {frames.size} test frames read, {last + 1} needed")
    fit = geometric_convergence(frames[first:last + 1], "self-test")
    baseline = float(frames[0])
    shift = fit.limit - baseline
    if abs(shift) < SELFTEST_MIN_SHIFT:
        raise MeasureError(f"self-test: Vm moved {1e3 * shift:.3g} mV, at least "
                           f"{1e3 * SELFTEST_MIN_SHIFT:.3g} mV expected, so the loop did not update")
    predicted = predict_selftest_shift(vdd, pol, vo=vo, cscale=cscale)

    # VOUT itself against the value that each instant settles to, so that a sag of the
    # bench's VCM during the precharge is not counted as an output excursion
    vout = wave["v(vout)"]
    vout_held = np.interp(reads, time, vout)
    window = (time >= turn_on) & (time <= reads[-1])
    following = np.searchsorted(reads, time[window], side="left")
    peak = float(np.max(np.abs(vout[window] - vout_held[following])))

    # last whole frame, against the value read before its SAMPLE
    whole = np.flatnonzero(starts + FRAME_PERIODS * PERIOD <= time[-1])
    if whole.size == 0 or whole[-1] >= frames.size:
        raise MeasureError("no whole test frame after TEST")
    frame = int(whole[-1])
    frame_mean = window_mean(time, vm, starts[frame], starts[frame] + FRAME_PERIODS * PERIOD)

    # PM against VSS at the end of each FORCE, the first seven periods of a frame
    force_ends = starts[:frames.size] + (FRAME_PERIODS - 1) * PERIOD - READ_LEAD
    pm_force = np.abs(np.interp(force_ends, time, wave["v(pm)"]))

    return {
        "shift_mv": 1e3 * shift,
        "predicted_mv": 1e3 * predicted,
        "error_pct": 100 * abs(shift - predicted) / abs(predicted),
        "shift_read_mv": 1e3 * (frames[last] - baseline),
        "ratio": fit.ratio,
        "vout_peak_mv": 1e3 * peak,
        "frame_mean_diff_mv": 1e3 * (frame_mean - frames[frame]),
        "v1_max_v": float(np.max(wave["v(v1)"][time >= turn_on])),
        "electrode_overshoot_v": electrode_overshoot(wave),
        "pm_force_mv": 1e3 * float(np.max(pm_force)),
        "baseline_mv": 1e3 * baseline,
    }


# start-up

def _settled_from(times, values, final, band):
    """First time after which every value stays within band of final, or None."""
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return times[0]
    if outside[-1] == values.size - 1:
        return None
    return times[outside[-1] + 1]


def running_reference(values, what):
    """Resistor voltage of the bias copy that runs on a steady supply."""
    expected = float(np.mean(values))
    if expected < BIAS_MIN_REFERENCE:
        raise MeasureError(f"{what}: the running copy's resistor node sits at "
                           f"{1e3 * expected:.4g} mV, so it is not running")
    if np.ptp(values) > 0.01 * expected:
        raise MeasureError(f"{what}: the running copy's resistor node moves by "
                           f"{1e3 * float(np.ptp(values)):.4g} mV")
    return expected


def startup_figures(wave, ramp_end, vo=VO):
    time = wave["time"]
    figures = {}

    vres = wave["v(vres)"]
    expected = running_reference(wave["v(vres_running)"], "start-up")
    settled = _settled_from(time, vres, expected, STARTUP_REFERENCE_BAND * expected)
    if settled is None or time[-1] - settled < STARTUP_FINAL_READS * PERIOD:
        raise MeasureError(f"reference ends at {1e3 * float(vres[-1]):.4g} mV and does not "
                           f"settle within {100 * STARTUP_REFERENCE_BAND:.0f}% of the running "
                           f"copy's {1e3 * expected:.4g} mV")
    figures["reference_ms"] = 1e3 * max(0.0, settled - ramp_end)
    figures["reference_mv"] = 1e3 * expected

    reads, held = held_values(time, wave["v(clk)"], vm_of(wave))
    if held.size < max(2 * STARTUP_FINAL_READS, STARTUP_FIT_READS):
        raise MeasureError(f"only {held.size} held values in the record")
    last = float(np.mean(held[-STARTUP_FINAL_READS:]))
    if abs(last) < STARTUP_MIN_VM:
        raise MeasureError(f"final Vm {1e3 * last:.4g} mV is too small for a 1% band")

    # the sensor's own position over the same cycles is the answer
    clock = Clock.from_record(time, wave["v(clk)"])
    if clock.rising.size < STARTUP_FINAL_READS + 1:
        raise MeasureError("too few clock cycles for the sensor's position")
    position = window_mean(time, wave["v(xout)"], clock.rising[-STARTUP_FINAL_READS - 1],
                           clock.rising[-1])
    if abs(last - position * vo) > STARTUP_VM_TOLERANCE:
        raise MeasureError(f"Vm ends at {1e3 * last:.4g} mV, {1e3 * (last - position * vo):+.4g} "
                           f"mV from x*Vo = {1e3 * position * vo:.4g} mV")
    require_travel(held, last, STARTUP_MIN_TRAVEL, "start-up")

    # the loop clips while it travels from VSS, so only the record's last reads are fitted
    try:
        fit = settled_fit(held[-STARTUP_FIT_READS:], 0, STARTUP_FIT_READS, "start-up",
                          STARTUP_MISFIT)
    except MeasureError as error:
        raise MeasureError(f"Vm does not settle within the record ({error})") from None
    final = fit.limit
    error = final - position * vo
    if abs(error) > STARTUP_VM_TOLERANCE:
        raise MeasureError(f"Vm settles at {1e3 * final:.4g} mV, {1e3 * error:+.4g} mV from "
                           f"x*Vo = {1e3 * position * vo:.4g} mV")

    settled = _settled_from(reads, held, final, STARTUP_VM_BAND * abs(final))
    if settled is None or settled > reads[-STARTUP_FINAL_READS]:
        raise MeasureError("Vm does not settle within the record")
    figures["settle_ms"] = 1e3 * max(0.0, settled - ramp_end)
    figures["final_mv"] = 1e3 * final
    figures["vm_error_mv"] = 1e3 * error
    figures["lowest_mv"] = 1e3 * float(np.min(held))
    figures["held_mv"] = 1e3 * last
    figures["ratio"] = fit.ratio
    figures["misfit_uv"] = 1e6 * fit.misfit
    return figures


def bias_start_figures(wave):
    """Start of the bias from its core-off state, and its restart after a supply dip."""
    time = wave["time"]
    vdd = wave["v(vdd)"]
    vres = wave["v(vres)"]
    expected = running_reference(wave["v(vres_running)"], "bias")
    band = BIAS_BAND * expected

    if abs(vres[0]) > BIAS_OFF_FRACTION * expected:
        raise MeasureError(f"the core starts at {1e3 * float(vres[0]):.4g} mV, not off")
    low = np.flatnonzero(vdd < BIAS_SUPPLY_DIP * vdd[0])
    if low.size == 0:
        raise MeasureError("the supply never dips")
    if low[-1] + 1 == time.size:
        raise MeasureError("the supply does not return after its dip")
    dip_start, dip_end = time[low[0]], time[low[-1] + 1]

    before = time < dip_start
    started = _settled_from(time[before], vres[before], expected, band)
    if started is None or dip_start - started < BIAS_HOLD:
        raise MeasureError("the reference does not start before the supply dip")

    after = time >= dip_end
    restarted = _settled_from(time[after], vres[after], expected, band)
    if restarted is None or time[-1] - restarted < BIAS_HOLD:
        raise MeasureError("the reference does not run again after the supply dip")

    during = (time >= dip_start) & (time < dip_end)
    return {
        "start_us": 1e6 * (started - time[0]),
        "restart_us": 1e6 * (restarted - dip_end),
        "reference_mv": 1e3 * expected,
        "dip_low_pct": 100 * float(np.min(vres[during])) / expected,
    }


# command line

def environment(name, kind=float):
    """A setting that signoff passes to a bench, as a number, an integer or a string."""
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasureError(f"environment variable {name} is not set")
    if kind is str:
        return text.strip()
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"environment variable {name}={text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"environment variable {name}={text!r} is not finite")
    if kind is int:
        if value != int(value):
            raise MeasureError(f"environment variable {name}={text!r} is not an integer")
        return int(value)
    return value


def measure(bench, directory):
    if bench == "loop":
        return loop_figures(*split_at_swap(load(directory, "loop.dat", WAVE_COLUMNS + ("v(swap)",))))
    if bench == "offset":
        return offset_figures(load(directory, "offset.dat"))
    if bench == "settling":
        return settling_figures(load(directory, "settling.dat", WAVE_COLUMNS + ("v(xin)",)))
    if bench == "selftest":
        vdd = environment("SIGNOFF_VDD")
        pol = environment("SIGNOFF_POL", int)
        cscale = environment("SIGNOFF_CSCALE") if "SIGNOFF_CSCALE" in os.environ else 1.0
        columns = WAVE_COLUMNS + ("v(test)", "v(v1)", "v(e1)", "v(e2)", "v(vdd)", "v(pm)")
        wave = load(directory, "selftest.dat", columns)
        return selftest_figures(wave, vdd, pol, cscale=cscale)
    if bench == "startup":
        ramp_end = 1e-6 * environment("SIGNOFF_RAMP_US")
        columns = WAVE_COLUMNS + ("v(vres)", "v(vres_running)", "v(xout)")
        return startup_figures(load(directory, "startup.dat", columns), ramp_end)
    if bench == "bias_start":
        columns = ("time", "v(vdd)", "v(vres)", "v(vres_running)")
        return bias_start_figures(load(directory, "bias_start.dat", columns))
    raise MeasureError(f"no measurement for bench '{bench}'")


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def read_figures(log):
    """The numeric "name = value" lines of a bench's log, as format_figures writes them."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = re.match(r"^([a-z0-9_]+) = (\S+)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m watcap.measure")
    parser.add_argument("bench", choices=("loop", "offset", "settling", "selftest", "startup",
                                          "bias_start"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = measure(args.bench, args.dir)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
