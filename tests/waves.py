import tomllib
from pathlib import Path

import numpy as np

CASES = tomllib.loads((Path(__file__).parent / "cases" / "cases.toml").read_text())

PERIOD = 31.25e-6
HALF = PERIOD / 2
EDGE = 20e-9
STEP = 100e-9
START = 1e-6
READ_LEAD = 0.5e-6


def hold_start(cycle):
    return START + cycle * PERIOD


def read_time(cycle):
    return hold_start(cycle) + HALF - READ_LEAD


def time_axis(cycles, breakpoints=()):
    stop = START + cycles * PERIOD
    grid = np.linspace(0.0, stop, int(round(stop / STEP)) + 1)
    corners = [START + k * HALF + side * EDGE / 2
               for k in range(2 * cycles + 1) for side in (-1, 1)]
    # 1 ps grid, so that no two points print alike
    time = np.unique(np.round(np.concatenate([grid, corners, list(breakpoints)]), 12))
    return time[(time >= 0) & (time <= stop)]


def square(time, high, cycles, inverted=False):
    phase = np.mod(time - START, PERIOD)
    distance = np.where(phase <= HALF, np.minimum(phase, HALF - phase),
                        -np.minimum(phase - HALF, PERIOD - phase))
    level = np.clip(0.5 + distance / EDGE, 0.0, 1.0)
    level = np.where(time < START - EDGE / 2, 0.0, level)
    level = np.where(time > START + cycles * PERIOD - EDGE / 2, 0.0, level)
    if inverted:
        level = 1.0 - level
    return high * level


def held_wave(time, levels, dip_fraction=0.0, dip_tau=1e-6, bump=0.0, sample_tau=1e-6,
              jumps=None, jump_tau=1e-6):
    """Vm holding levels[k] through the HOLD of cycle k.

    Each HOLD starts with a dip towards zero and an optional jump, and each SAMPLE
    moves Vm to the next level with a half-sine bump on top.
    """
    levels = np.asarray(levels, dtype=float)
    cycles = levels.size
    jumps = np.zeros(cycles) if jumps is None else np.asarray(jumps, dtype=float)
    following = np.append(levels[1:], levels[-1])

    cycle = np.clip(np.floor((time - START) / PERIOD).astype(int), 0, cycles - 1)
    phase = time - START - cycle * PERIOD
    level = levels[cycle]

    in_hold = phase < HALF
    hold = (level - dip_fraction * level * np.exp(-phase / dip_tau)
            + jumps[cycle] * np.exp(-phase / jump_tau))
    late = np.clip(phase - HALF, 0.0, None)
    sample = (level + (following[cycle] - level) * (1 - np.exp(-late / sample_tau))
              + bump * np.sin(np.pi * late / HALF))
    vm = np.where(in_hold, hold, sample)
    return np.where(time < START, levels[0], vm)


def record(time, clk, vm, vcm, **extra):
    columns = {"time": time, "v(clk)": clk, "v(vout)": vcm + vm,
               "v(vcm)": np.full_like(time, vcm)}
    columns.update({f"v({name})": value for name, value in extra.items()})
    return columns


def write(path, columns, bare_names=()):
    names = [name[2:-1] if name[2:-1] in bare_names else name for name in columns]
    data = np.column_stack(list(columns.values()))
    np.savetxt(path, data, fmt="%.12e", header=" ".join(names), comments="")
    return path


# bench records

def loop_record(level, inverted=False, bump=None, dip_fraction=None):
    case = CASES["loop"]
    cycles = case["cycles"]
    time = time_axis(cycles)
    vm = held_wave(time, [level] * cycles,
                   dip_fraction=case["dip_fraction"] if dip_fraction is None else dip_fraction,
                   dip_tau=case["dip_tau"], bump=case["bump"] if bump is None else bump)
    clk = square(time, case["vddd"], cycles, inverted=inverted)
    return record(time, clk, vm, case["vcm"])


def swapped_loop_record(first, second):
    """Two loop records end to end, with the pair swap at the join."""
    head, tail = loop_record(first), loop_record(second)
    shift = head["time"][-1] + (head["time"][-1] - head["time"][-2])
    columns = {name: np.concatenate((head[name], tail[name] + (shift if name == "time" else 0)))
               for name in head}
    columns["v(swap)"] = np.where(columns["time"] < shift, 0.0, 1.0)
    return columns


def offset_record(level):
    case = CASES["offset"]
    time = time_axis(case["cycles"])
    vm = held_wave(time, [level] * case["cycles"], dip_fraction=0.16, bump=0.01)
    return record(time, square(time, case["vddd"], case["cycles"]), vm, case["vcm"])


def settling_levels(initial, final, coefficient, before, after):
    levels = [initial] * (before + 1)
    for _ in range(after - 1):
        levels.append(levels[-1] + coefficient * (final - levels[-1]))
    return levels


def settling_record(initial=None, final=None, cycles_after=None, follow=True):
    case = CASES["settling"]
    initial = case["initial"] if initial is None else initial
    final = case["final"] if final is None else final
    before = case["cycles_before"]
    after = case["cycles_after"] if cycles_after is None else cycles_after

    # the step lands in the HOLD of the first cycle after it, so that cycle reads
    # the old value and carries no update yet
    levels = settling_levels(initial, final if follow else initial, case["coefficient"],
                             before, after)
    cycles = before + after
    step = hold_start(before) + case["step_delay"]
    time = time_axis(cycles, breakpoints=[step, step + EDGE])
    xin = np.interp(time, [step, step + EDGE], [initial, final])
    vm = held_wave(time, levels, dip_fraction=0.16, bump=0.01)
    return record(time, square(time, case["vddd"], cycles), vm, case["vcm"], xin=xin)


def selftest_levels(shift, case):
    before = case["cycles_before"]
    levels = [case["baseline"]] * before
    frame_level = case["baseline"]
    for _ in range(case["frames"]):
        levels += [frame_level] * 8
        frame_level += case["coefficient"] * (case["baseline"] + shift - frame_level)
    return levels


def selftest_record(shift, jump=0.0):
    case = CASES["selftest"]
    levels = selftest_levels(shift, case)
    cycles = len(levels)
    before = case["cycles_before"]
    turn_on = hold_start(before)
    time = time_axis(cycles)

    # the HOLD after FORCE falls in the last cycle of each frame
    jumps = np.zeros(cycles)
    jumps[before + 7::8] = jump
    vm = held_wave(time, levels, dip_fraction=0.05, bump=0.002, jumps=jumps,
                   jump_tau=case["jump"]["tau"])
    test = np.interp(time, [turn_on - EDGE / 2, turn_on + EDGE / 2], [0.0, case["vddd"]])
    v1 = np.where(time >= turn_on, case["v1_level"], case["vcm"])
    v1[np.argmin(np.abs(time - hold_start(before + 20)))] = case["v1_peak"]
    v1[np.argmin(np.abs(time - hold_start(2)))] = case["v1_peak_before"]
    return record(time, square(time, case["vddd"], cycles), vm, case["vcm"], test=test, v1=v1)


def startup_levels(case):
    levels = [case["start_level"]] * case["start_cycle"]
    level = case["start_level"]
    while len(levels) < case["cycles"]:
        levels.append(level)
        level += case["coefficient"] * (case["final"] - level)
    return levels


def startup_record(levels=None, vres=None):
    case = CASES["startup"]
    levels = startup_levels(case) if levels is None else levels
    cycles = len(levels)
    time = time_axis(cycles)
    ramp_end = 1e-6 * case["ramp_us"]
    if vres is None:
        late = np.clip(time - ramp_end, 0.0, None)
        vres = case["vres_final"] * (1 - np.exp(-late / case["vres_tau"]))
    vm = held_wave(time, levels, dip_fraction=0.16, bump=0.01)
    return record(time, square(time, case["vddd"], cycles), vm, case["vcm"], vres=vres)
