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

def converging_levels(start, level, coefficient, cycles, slew=None):
    """Vm from start towards level, each update a share coefficient of the error and,
    with a slew, no larger than slew."""
    levels = [start]
    while len(levels) < cycles:
        step = coefficient * (level - levels[-1])
        if slew is not None:
            step = float(np.clip(step, -slew, slew))
        levels.append(levels[-1] + step)
    return levels


def loop_record(level, inverted=False, bump=None, dip_fraction=None, start=0.0, levels=None,
                coefficient=None, cycles=None, slew=None):
    """Vm converging from start to level, by default fast enough that the last value is level."""
    case = CASES["loop"]
    if levels is None:
        levels = converging_levels(start, level,
                                   case["coefficient"] if coefficient is None else coefficient,
                                   case["cycles"] if cycles is None else cycles, slew)
    cycles = len(levels)
    time = time_axis(cycles)
    vm = held_wave(time, levels,
                   dip_fraction=case["dip_fraction"] if dip_fraction is None else dip_fraction,
                   dip_tau=case["dip_tau"], bump=case["bump"] if bump is None else bump)
    clk = square(time, case["vddd"], cycles, inverted=inverted)
    return record(time, clk, vm, case["vcm"])


def swapped_loop_record(first, second, head=None, tail=None):
    """Two loop records end to end, with the pair swap at the join."""
    head = loop_record(first) if head is None else head
    tail = loop_record(second, start=first) if tail is None else tail
    shift = head["time"][-1] + (head["time"][-1] - head["time"][-2])
    columns = {name: np.concatenate((head[name], tail[name] + (shift if name == "time" else 0)))
               for name in head}
    columns["v(swap)"] = np.where(columns["time"] < shift, 0.0, 1.0)
    return columns


def bench_loop_halves(pos, neg, coefficients=(0.267, 0.267), cycles=(10, 18), slew=None,
                      noise=0.0):
    """The two halves of a record shaped like the loop bench's: the first starts 20 mV
    above its answer, the second travels from where the first stopped with its updates
    limited to slew, and noise alternates in sign on the second's reads."""
    head = converging_levels(pos + 0.02, pos, coefficients[0], cycles[0])
    tail = np.array(converging_levels(head[-1], neg, coefficients[1], cycles[1], slew))
    tail[1:] += noise * (-1.0) ** np.arange(tail.size - 1)
    return (loop_record(pos, levels=head, dip_fraction=0.0),
            loop_record(neg, levels=list(tail), dip_fraction=0.0))


def geometric_levels(start, limit, coefficient, cycles):
    levels = [start]
    while len(levels) < cycles:
        levels.append(levels[-1] + coefficient * (limit - levels[-1]))
    return levels


def offset_record(level, start=None, coefficient=None, levels=None):
    """Held values converging from the run's start towards the offset level, the first
    update after the second read as in the bench."""
    case = CASES["offset"]
    if levels is None:
        start = case["start"] if start is None else start
        levels = [start] + geometric_levels(
            start, level, case["coefficient"] if coefficient is None else coefficient,
            case["cycles"])
    cycles = len(levels)
    time = time_axis(cycles)
    vm = held_wave(time, levels, dip_fraction=0.16, bump=0.01)
    return record(time, square(time, case["vddd"], cycles), vm, case["vcm"])


def settling_levels(initial, final, coefficient, before, after, slew=None):
    return [initial] * before + converging_levels(initial, final, coefficient, after, slew)


def settling_record(initial=None, final=None, cycles_after=None, follow=True, coefficient=None,
                    slew=None, levels=None):
    case = CASES["settling"]
    initial = case["initial"] if initial is None else initial
    final = case["final"] if final is None else final
    before = case["cycles_before"]
    after = case["cycles_after"] if cycles_after is None else cycles_after

    # the step lands in the HOLD of the first cycle after it, so that cycle reads
    # the old value and carries no update yet
    if levels is None:
        levels = settling_levels(initial, final if follow else initial,
                                 case["coefficient"] if coefficient is None else coefficient,
                                 before, after, slew)
    cycles = len(levels)
    step = hold_start(before) + case["step_delay"]
    time = time_axis(cycles, breakpoints=[step, step + EDGE])
    xin = np.interp(time, [step, step + EDGE], [initial, final])
    vm = held_wave(time, levels, dip_fraction=0.16, bump=0.01)
    return record(time, square(time, case["vddd"], cycles), vm, case["vcm"], xin=xin)


def selftest_levels(shift, case, frames=None):
    """Vm held in each cycle: baseline, then one update a frame at the frame's end."""
    levels = [case["baseline"]] * case["cycles_before"]
    frame_level = case["baseline"]
    for _ in range(case["frames"] if frames is None else frames):
        levels += [frame_level] * 8
        frame_level += case["coefficient"] * (case["baseline"] + shift - frame_level)
    return levels


def selftest_turn_on(case):
    """TEST rises as the last cycle before the first frame enters SAMPLE."""
    return hold_start(case["cycles_before"] - 1) + HALF


def selftest_record(shift, jump=0.0, frames=None, levels=None, overshoot=(0.0, 0.0),
                    pm_force=None):
    """A test-mode record, with PM held at pm_force[j] through the FORCE of frame j."""
    case = CASES["selftest"]
    levels = selftest_levels(shift, case, frames) if levels is None else levels
    cycles = len(levels)
    before = case["cycles_before"]
    turn_on = selftest_turn_on(case)
    time = time_axis(cycles, breakpoints=[turn_on - EDGE / 2, turn_on + EDGE / 2])

    # the HOLD after FORCE falls in the last cycle of each frame
    jumps = np.zeros(cycles)
    jumps[before + 7::8] = jump
    vm = held_wave(time, levels, dip_fraction=0.05, bump=0.002, jumps=jumps,
                   jump_tau=case["jump"]["tau"])
    test = np.interp(time, [turn_on - EDGE / 2, turn_on + EDGE / 2], [0.0, case["vddd"]])
    v1 = np.where(time >= turn_on, case["v1_level"], case["vcm"])
    v1[np.argmin(np.abs(time - hold_start(before + 20)))] = case["v1_peak"]
    v1[np.argmin(np.abs(time - hold_start(2)))] = case["v1_peak_before"]

    # electrodes on VOUT, with one spike of E1 above VDD and one of E2 below VSS
    vdd = np.full_like(time, case["vdd"])
    e1 = case["vcm"] + vm
    e2 = case["vcm"] + vm
    e1[np.argmin(np.abs(time - hold_start(before + 7)))] = case["vdd"] + overshoot[0]
    e2[np.argmin(np.abs(time - hold_start(before + 15)))] = -overshoot[1]

    # PM on VCM but in FORCE, the first seven periods of each frame
    pm = np.full_like(time, case["vcm"])
    frame_count = (cycles - before) // 8
    if pm_force is None:
        pm_force = [case["pm_force"]] * frame_count
    for frame, level in zip(range(frame_count), pm_force):
        start = hold_start(before + 8 * frame)
        pm[(time > start + EDGE) & (time < start + 7 * PERIOD - EDGE)] = level
    return record(time, square(time, case["vddd"], cycles), vm, case["vcm"], test=test, v1=v1,
                  e1=e1, e2=e2, vdd=vdd, pm=pm)


def startup_levels(case):
    levels = [case["start_level"]] * case["start_cycle"]
    level = case["start_level"]
    while len(levels) < case["cycles"]:
        levels.append(level)
        level += case["coefficient"] * (case["final"] - level)
    return levels


def startup_record(levels=None, vres=None, running=None, position=None):
    case = CASES["startup"]
    levels = startup_levels(case) if levels is None else levels
    cycles = len(levels)
    time = time_axis(cycles)
    ramp_end = 1e-6 * case["ramp_us"]
    if vres is None:
        late = np.clip(time - ramp_end, 0.0, None)
        vres = case["vres_final"] * (1 - np.exp(-late / case["vres_tau"]))
    if running is None:
        running = np.full_like(time, case["vres_final"])
    if position is None:
        position = np.full_like(time, case["position"])
    vm = held_wave(time, levels, dip_fraction=0.16, bump=0.01)
    return record(time, square(time, case["vddd"], cycles), vm, case["vcm"], vres=vres,
                  vres_running=running, xout=position)


def bias_start_record(running=None, vdd=None, start_delay=None, restart_delay=None):
    """Resistor voltage of a bias that starts from off, stops in a supply dip and
    starts again, each start an exponential after its delay."""
    case = CASES["bias_start"]
    dip = case["dip"]
    edges = [dip["start"], dip["start"] + dip["edge"], dip["end"] - dip["edge"], dip["end"]]
    time = np.unique(np.round(np.concatenate([
        np.linspace(0.0, case["stop"], int(round(case["stop"] / case["step"])) + 1), edges]), 12))
    if vdd is None:
        vdd = np.interp(time, edges, [case["vdd"], dip["level"], dip["level"], case["vdd"]])
    level = case["reference"]
    tau = case["tau"]
    start_delay = case["start_delay"] if start_delay is None else start_delay
    restart_delay = case["restart_delay"] if restart_delay is None else restart_delay

    first = np.clip(time - start_delay, 0.0, None)
    vres = level * (1 - np.exp(-first / tau))
    vres = np.where(time >= dip["start"], level * np.exp(-(time - dip["start"]) / tau), vres)
    second = np.clip(time - dip["end"] - restart_delay, 0.0, None)
    vres = np.where(time >= dip["end"],
                    level * np.exp(-(time - dip["start"]) / tau)
                    + level * (1 - np.exp(-second / tau)), vres)
    if running is None:
        running = np.full_like(time, level)
    return {"time": time, "v(vdd)": vdd, "v(vres)": vres, "v(vres_running)": running}
