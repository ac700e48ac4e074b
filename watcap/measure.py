import argparse
import math
import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

PERIOD = 31.25e-6
READ_LEAD = 0.5e-6
VO = 1.0
FRAME_PERIODS = 8

SETTLING_CYCLES = 50
SETTLING_FINAL = (45, 50)
SETTLING_BAND = 0.01
SELFTEST_BASELINE_CYCLES = 3
STARTUP_FINAL_READS = 5
STARTUP_VM_BAND = 0.01
STARTUP_REFERENCE_BAND = 0.10
STARTUP_MIN_VM = 0.05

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


# loop and offset

def loop_figures(positive, negative, vo=VO):
    figures = {}
    held = {}
    mid = {}
    for label, wave in (("pos", positive), ("neg", negative)):
        vm = vm_of(wave)
        held[label] = held_values(wave["time"], wave["v(clk)"], vm)[1][-1]
        mid[label] = mid_hold_values(wave["time"], wave["v(clk)"], vm)[1][-1]
        figures[f"vm_{label}_mv"] = 1e3 * held[label]
        figures[f"mean_{label}_mv"] = 1e3 * last_cycle_mean(wave["time"], wave["v(clk)"], vm)
    figures["vm_error_mv"] = 1e3 * abs(held["pos"] - 0.25 * vo)
    figures["gain"] = (held["pos"] - held["neg"]) / (0.5 * vo)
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
    vm = vm_of(wave)
    last = held_values(wave["time"], wave["v(clk)"], vm)[1][-1]
    return {
        "vm_abs_mv": 1e3 * abs(last),
        "vm_mv": 1e3 * last,
        "mean_mv": 1e3 * last_cycle_mean(wave["time"], wave["v(clk)"], vm),
    }


# settling

def step_time(time, signal):
    first, last = signal[0], signal[-1]
    if first == last:
        raise MeasureError("position input has no step")
    at, _ = _crossings(time, signal, 0.5 * (first + last))
    return float(at[0])


def settling_count(after, initial, band_fraction=SETTLING_BAND):
    """Cycles to settle and the final value, from the held values read after the
    step (cycle 1 first) and the last one read before it."""
    first, last = SETTLING_FINAL
    if after.size < SETTLING_CYCLES:
        raise MeasureError(f"only {after.size} held values after the step, "
                           f"{SETTLING_CYCLES} needed")
    after = after[:SETTLING_CYCLES]
    final = float(np.mean(after[first - 1:last]))
    band = band_fraction * abs(final - initial)
    if band == 0:
        raise MeasureError("Vm did not move after the step")
    outside = np.flatnonzero(np.abs(after - final) > band)
    cycles = 1 if outside.size == 0 else int(outside[-1]) + 2
    if cycles > SETTLING_CYCLES:
        raise MeasureError("Vm never stays within the band of its final value")
    return cycles, final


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
    cycles, final = settling_count(held[reads > step], initial)

    # a loop that does not follow the step has no settling time worth printing
    expected = (xin[-1] - xin[0]) * vo
    if (final - initial) / expected < 0.5:
        raise MeasureError(f"Vm moved {1e3 * (final - initial):.4g} mV for a step of "
                           f"{1e3 * expected:.4g} mV")
    return {"cycles": cycles, "final_mv": 1e3 * final, "initial_mv": 1e3 * initial}


# self-test

def _selftest_run(vdd, pol, vo, sensor, period, precharge, force_halves, frame_halves,
                  frames, steps_per_half):
    if pol not in (0, 1):
        raise MeasureError(f"polarity must be 0 or 1, not {pol}")
    if not 0 <= force_halves <= frame_halves - 2:
        raise MeasureError("a test frame needs room for HOLD and SAMPLE after FORCE")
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

    forced = (vdd, 0.0) if pol == 1 else (0.0, vdd)
    idle_halves = frame_halves - force_halves - 2
    x = u = vm = 0.0
    start = end = 0.0
    for _ in range(frames):
        x, u = advance(x, u, force_halves * half, *forced)
        x, u = advance(x, u, precharge, 0.5 * vdd, 0.5 * vdd)
        x, u = advance(x, u, half - precharge, vm, vm)

        # frames shorter than nominal fill the rest with HOLD
        if idle_halves:
            x, u = advance(x, u, idle_halves * half, vm, vm)

        start = x
        x, u = advance(x, u, half, vo - vm, -vo - vm)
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
    after = reads > turn_on
    if not after.any():
        raise MeasureError("no held value after TEST")
    baseline = float(np.mean(before[-SELFTEST_BASELINE_CYCLES:]))
    shift = float(held[-1]) - baseline
    predicted = predict_selftest_shift(vdd, pol, vo=vo, cscale=cscale)

    # VOUT itself against the value that each instant settles to, so that a sag of the
    # bench's VCM during the precharge is not counted as an output excursion
    vout = wave["v(vout)"]
    vout_held = np.interp(reads, time, vout)
    window = (time >= turn_on) & (time <= reads[-1])
    following = np.searchsorted(reads, time[window], side="left")
    peak = float(np.max(np.abs(vout[window] - vout_held[following])))

    clock = Clock.from_record(time, wave["v(clk)"])
    edges = clock.rising[clock.rising > turn_on]
    if edges.size < FRAME_PERIODS + 1:
        raise MeasureError("no whole test frame after TEST")
    frame_start, frame_stop = edges[-FRAME_PERIODS - 1], edges[-1]
    frame_reads = held[(reads > frame_start) & (reads < frame_stop)]
    frame_mean = window_mean(time, vm, frame_start, frame_stop)

    return {
        "shift_mv": 1e3 * shift,
        "predicted_mv": 1e3 * predicted,
        "error_pct": 100 * abs(shift - predicted) / abs(predicted),
        "vout_peak_mv": 1e3 * peak,
        "frame_mean_diff_mv": 1e3 * (frame_mean - frame_reads[-1]),
        "v1_max_v": float(np.max(wave["v(v1)"][time >= turn_on])),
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


def startup_figures(wave, ramp_end):
    time = wave["time"]
    figures = {}

    vres = wave["v(vres)"]
    reference_final = float(vres[-1])
    if reference_final == 0:
        raise MeasureError("reference node ends at zero")
    settled = _settled_from(time, vres, reference_final,
                            STARTUP_REFERENCE_BAND * abs(reference_final))
    if settled is None or time[-1] - settled < STARTUP_FINAL_READS * PERIOD:
        raise MeasureError("reference current does not settle within the record")
    figures["reference_ms"] = 1e3 * max(0.0, settled - ramp_end)
    figures["reference_final_v"] = reference_final

    reads, held = held_values(time, wave["v(clk)"], vm_of(wave))
    if held.size < 2 * STARTUP_FINAL_READS:
        raise MeasureError(f"only {held.size} held values in the record")
    final = float(np.mean(held[-STARTUP_FINAL_READS:]))
    if abs(final) < STARTUP_MIN_VM:
        raise MeasureError(f"final Vm {1e3 * final:.4g} mV is too small for a 1% band")
    settled = _settled_from(reads, held, final, STARTUP_VM_BAND * abs(final))
    if settled is None or settled > reads[-STARTUP_FINAL_READS]:
        raise MeasureError("Vm does not settle within the record")
    figures["settle_ms"] = 1e3 * max(0.0, settled - ramp_end)
    figures["final_mv"] = 1e3 * final
    return figures


# command line

def _environment(name, kind=float):
    text = os.environ.get(name)
    if text is None or not text.strip():
        raise MeasureError(f"environment variable {name} is not set")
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
        vdd = _environment("SIGNOFF_VDD")
        pol = _environment("SIGNOFF_POL", int)
        cscale = _environment("SIGNOFF_CSCALE") if "SIGNOFF_CSCALE" in os.environ else 1.0
        wave = load(directory, "selftest.dat", WAVE_COLUMNS + ("v(test)", "v(v1)"))
        return selftest_figures(wave, vdd, pol, cscale=cscale)
    if bench == "startup":
        ramp_end = 1e-6 * _environment("SIGNOFF_RAMP_US")
        return startup_figures(load(directory, "startup.dat", WAVE_COLUMNS + ("v(vres)",)),
                               ramp_end)
    raise MeasureError(f"no measurement for bench '{bench}'")


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{value:.6g}"
        lines.append(f"{name} = {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m watcap.measure")
    parser.add_argument("bench", choices=("loop", "offset", "settling", "selftest", "startup"))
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
