import argparse
import os
import resource
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from watcap import measure
from watcap.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in ("tester_tb.sv", "loop_model.sv", "sequencer.sv")]
LIMITS = ROOT / "signoff" / "watcap.limits.toml"

# the procedure
REST_PERIODS = 32
WAIT_FRAMES = 24
READS = 4
VDD = 3.3

# Noise of one read of VOUT and of the loop's error a update, rms, as the noise bench
# printed them (read_noise_uv, update_noise_uv) at tt on 2026-12-21 at commit cce6c5f,
# an estimate from .noise with the sampler extracted and the other blocks schematic.
READ_NOISE = 88.4e-6
UPDATE_NOISE = 33.1e-6

# nominal parts at the loop coefficient at rest, and a few at the row's lowest
A_NOMINAL = 0.25
A_LOWEST = 0.182
PARTS = 2000
LOWEST_PARTS = 200
SEED = 20

# the earlier procedure: Vinf + d r^j with r free to one read in each of frames 3 to 6
FIT_FRAMES = (3, 6)

# a nominal part must read its own shift on average, or the record is not the loop's
MEAN_TOLERANCE = 0.02


def frames_read(wait=WAIT_FRAMES, reads=READS):
    return wait + reads


def procedure_periods(rest=REST_PERIODS, wait=WAIT_FRAMES, reads=READS):
    """Clock periods of the whole procedure, both polarities."""
    return 2 * (rest + reads + measure.FRAME_PERIODS * frames_read(wait, reads))


def window_pct(limits=LIMITS):
    """The selftest row's window, in percent of the prediction."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{limits}: cannot be read ({error})") from None
    for row in rows:
        if row.get("name") == "selftest" and "max" in row:
            return float(row["max"])
    raise MeasureError(f"{limits}: no selftest row with a max")


# the procedure's arithmetic

def procedure_shift(rest, frames, wait=WAIT_FRAMES, reads=READS):
    """Shift of one polarity: the mean of the reads in frames wait to wait + reads - 1
    less the mean of the reads at rest. The last axis holds the reads."""
    rest = np.asarray(rest, dtype=float)
    frames = np.asarray(frames, dtype=float)
    if rest.shape[-1] != reads:
        raise MeasureError(f"{rest.shape[-1]} reads at rest, {reads} expected")
    if frames.shape[-1] < wait + reads:
        raise MeasureError(f"{frames.shape[-1]} test frames read, {wait + reads} needed")
    if not (np.all(np.isfinite(rest)) and np.all(np.isfinite(frames))):
        raise MeasureError("a read is not a finite number")
    return frames[..., wait:wait + reads].mean(axis=-1) - rest.mean(axis=-1)


def within_window(shift, predicted, window):
    """True where the shift lies within window percent of the signed prediction."""
    if predicted == 0:
        raise MeasureError("the prediction is zero, so no window can be set")
    return np.abs(np.asarray(shift) - predicted) <= 0.01 * window * abs(predicted)


def fitted_shift(frames, first=FIT_FRAMES[0], last=FIT_FRAMES[1]):
    """The earlier procedure: the limit of Vinf + d r^j fitted with r free to frames
    first to last, less the read of frame 0."""
    frames = np.asarray(frames, dtype=float)
    values = frames[..., first:last + 1]
    steps = np.diff(values, axis=-1)
    ratio = np.sum(steps[..., :-1] * steps[..., 1:], axis=-1) / np.sum(steps[..., :-1] ** 2, axis=-1)
    powers = ratio[..., None] ** np.arange(values.shape[-1])
    # least squares of values = limit + distance * powers
    n = values.shape[-1]
    sum_p, sum_pp = powers.sum(axis=-1), (powers ** 2).sum(axis=-1)
    sum_v, sum_pv = values.sum(axis=-1), (powers * values).sum(axis=-1)
    limit = (sum_pp * sum_v - sum_p * sum_pv) / (n * sum_pp - sum_p ** 2)
    return limit - frames[..., 0]


@dataclass
class Spread:
    mean: float
    sigma_pct: float
    outside: np.ndarray


def spread(shifts, predicted, window):
    shifts = np.asarray(shifts, dtype=float)
    if shifts.size < 2:
        raise MeasureError("fewer than two parts")
    mean = float(np.mean(shifts))
    if mean == 0:
        raise MeasureError("the parts read no shift on average, so the record does not follow "
                           "the test mode")
    sigma = float(np.std(shifts, ddof=1))
    return Spread(mean, 100 * sigma / abs(mean), ~within_window(shifts, predicted, window))


# the run in Icarus

@dataclass
class Record:
    rest: np.ndarray
    frames: np.ndarray


def tester_reads(text, parts, reads=READS, frames=None):
    """The reads that the testbench prints, as arrays by part, polarity and read."""
    frames = frames_read() if frames is None else frames
    rest = np.full((parts, 2, reads), np.nan)
    framed = np.full((parts, 2, frames), np.nan)
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("rest", "frame", "done"):
            continue
        if fields[0] == "done":
            finished = True
            continue
        if len(fields) != 5:
            raise MeasureError(f"testbench line is garbled: {line[:80]}")
        try:
            part, polarity, index, value = int(fields[1]), int(fields[2]), int(fields[3]), float(fields[4])
        except ValueError:
            raise MeasureError(f"testbench line is not numeric: {line[:80]}") from None
        table = rest if fields[0] == "rest" else framed
        if not (0 <= part < parts and polarity in (0, 1) and 0 <= index < table.shape[2]):
            raise MeasureError(f"testbench line is out of range: {line[:80]}")
        table[part, polarity, index] = value
    if not finished:
        raise MeasureError("the testbench did not finish")
    if not (np.all(np.isfinite(rest)) and np.all(np.isfinite(framed))):
        raise MeasureError("the testbench left reads out or printed a non-finite one")
    return Record(rest, framed)


def run_tester(folder, a, shift, parts, seed, read_noise=READ_NOISE, update_noise=UPDATE_NOISE,
               rest=REST_PERIODS, wait=WAIT_FRAMES, reads=READS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {"A": a, "SHIFT": shift, "READ_NOISE": read_noise, "UPDATE_NOISE": update_noise,
              "PARTS": int(parts), "REST_PERIODS": int(rest), "FRAMES": frames_read(wait, reads),
              "READS": int(reads), "SEED": int(seed)}
    program = folder / "tester_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "tester_tb", "-o", str(program)]
    for key, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.12e}"
        command.append(f"-Ptester_tb.{key}={text}")
    command += [str(path) for path in RTL]
    try:
        compiled = subprocess.run(command, capture_output=True, text=True)
        if compiled.returncode != 0:
            raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
        run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder,
                             stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"Icarus cannot be run ({error})") from None
    (folder / "tester_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed: {run.stderr.strip()[:400]}")
    return tester_reads(run.stdout, parts, reads, frames_read(wait, reads))


# the bench

def cpu_used():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def predictions(vdd=VDD):
    low, high = (measure.predict_selftest_shift(vdd, pol) for pol in (0, 1))
    if not (low < 0 < high and abs(low + high) < 1e-3 * high):
        raise MeasureError(f"the predicted shifts {1e3 * low:.4g} and {1e3 * high:.4g} mV "
                           "are not equal and opposite")
    return low, high


def run_bench(folder):
    started = cpu_used()
    window = window_pct()
    predicted = predictions()
    figures = {"shift_mv": 1e3 * predicted[1], "window_pct": window,
               "read_noise_uv": 1e6 * READ_NOISE, "update_noise_uv": 1e6 * UPDATE_NOISE}

    record = run_tester(Path(folder) / "nominal", A_NOMINAL, predicted[1], PARTS, SEED)
    shifts = procedure_shift(record.rest, record.frames)
    sigmas, errors, outside, fit_sigmas, fit_outside = [], [], [], [], []
    for polarity in (0, 1):
        found = spread(shifts[:, polarity], predicted[polarity], window)
        error = found.mean / predicted[polarity] - 1
        if abs(error) > MEAN_TOLERANCE:
            raise MeasureError(f"nominal parts read {1e3 * found.mean:.4g} mV with POL {polarity}, "
                               f"{100 * error:+.3g}% from the model's {1e3 * predicted[polarity]:.4g} "
                               "mV, so the record does not follow the test mode")
        sigmas.append(found.sigma_pct)
        errors.append(100 * error)
        outside.append(found.outside)
        earlier = spread(fitted_shift(record.frames[:, polarity]), predicted[polarity], window)
        fit_sigmas.append(earlier.sigma_pct)
        fit_outside.append(earlier.outside)
    figures["sigma_pct"] = max(sigmas)
    figures["mean_error_pct"] = max(errors, key=abs)
    figures["outside_pct"] = 100 * float(np.mean(outside[0] | outside[1]))
    figures["fit_sigma_pct"] = max(fit_sigmas)
    figures["fit_outside_pct"] = 100 * float(np.mean(fit_outside[0] | fit_outside[1]))

    # the residue that the wait leaves at the lowest loop coefficient
    record = run_tester(Path(folder) / "lowest", A_LOWEST, predicted[1], LOWEST_PARTS, SEED + 2)
    shifts = procedure_shift(record.rest, record.frames)
    figures["lowest_a_error_pct"] = max((100 * (float(np.mean(shifts[:, polarity])) / predicted[polarity] - 1)
                                         for polarity in (0, 1)), key=abs)

    figures["procedure_ms"] = 1e3 * procedure_periods() * measure.PERIOD
    figures["parts"] = PARTS
    figures["cpu_s"] = cpu_used() - started
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m watcap.tester")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        figures = run_bench(args.dir)
    except MeasureError as error:
        print(f"error: tester: {error}", file=sys.stderr)
        return 1
    print(measure.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
