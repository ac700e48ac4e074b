import argparse
import math
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from watcap import measure, spice
from watcap.measure import MeasureError, environment
from watcap.spice import fill

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "model"
RTL = [ROOT / "rtl" / name for name in ("loop_model_top.sv", "loop_model.sv", "sequencer.sv")]

C0 = 4.83e-12
X = 0.25
VO = measure.VO
PERIOD = measure.PERIOD
HALF = 0.5 * PERIOD

# whole loop: start 20 mV above the answer and fit the held values from the first update on
LOOP_START = 0.02
LOOP_CYCLES = 14
LOOP_FIT_FIRST = 2
LOOP_MIN_TRAVEL = 0.01
LOOP_TAIL = 4
LOOP_TAIL_BAND = 5e-6

# block run: held Vm this far either side of balance, two updates each
PROBE = 0.05
UPDATE_RELTOL = 1e-5

# OTA2 at DC: a coarse sweep to find the offset, then a fine one around it
COARSE_SPAN = 0.05
COARSE_STEP = 50e-6
FINE_POINTS = 2000

# switch phases after each CLK edge, in seconds: open and close times of the phase
# generator's groups, with the S4a delay and the dead times inside their measured ranges
OPEN_R = 30e-9
OPEN_A = 180e-9
OPEN_EO = 280e-9
CLOSE_B = 380e-9
OPEN_B = 30e-9
CLOSE_EO = 130e-9
CLOSE_R = 230e-9
EDGE = 5e-9

MODEL_CYCLES = 200
TRANSFER = (-0.25, 0.25, 0.01)
TRANSFER_CYCLES = 80
STEP_CYCLES = 60
STEP_RECORD = 50

# sanity ranges that a dead or broken block run falls outside
S_RANGE = (0.5, 1.05)
A_RANGE = (0.02, 1.0)
MIN_GAIN = 30.0
CAP_RANGE = (0.1e-12, 100e-12)


# decks and simulators

@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    directory: Path

    @classmethod
    def from_environment(cls):
        header = Path(environment("SIGNOFF_HEADER", str))
        netlist = Path(environment("SIGNOFF_NETLIST", str))
        directory = Path(environment("SIGNOFF_DIR", str))
        for path in (header, netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: file not found")
        return cls(environment("SIGNOFF_CORNER", str), environment("SIGNOFF_VDD"), header, netlist,
                   directory)


def printed(text, name):
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise MeasureError(f"ngspice printed no value for {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{name} = {match.group(1)} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_table(path, width):
    """The numbers of a wrdata file below its header line, refusing a short or garbled one."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    try:
        table = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path}: a data row is not numeric") from None
    if table.ndim != 2 or table.shape[1] != width or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: rows of {width} finite numbers expected")
    return table


# capacitors

def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)^\.ends", netlist,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise MeasureError(f"the netlist has no subcircuit {name}")
    return match.group(1)


def capacitors_between(body, first, second):
    """Capacitor lines of a subcircuit body between two nets, in either order: kit MIM
    instances and the plain capacitors of an extraction."""
    lines = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0] in "*.+":
            continue
        nets = {fields[1].lower(), fields[2].lower()}
        if nets != {first.lower(), second.lower()}:
            continue
        element = fields[0][0].lower()
        if element == "x" and fields[3].lower() == "cap_cmim":
            lines.append(fields)
        elif element == "c":
            lines.append(fields)
    if not lines:
        raise MeasureError(f"no capacitor between {first} and {second}")
    return lines


CAPACITORS = {
    "c3": ("sampler", "PM", "V1"),
    "c4": ("integrator", "X", "V1"),
    "cf": ("integrator", "SUM", "VOUT"),
}


def capacitor_deck(corner):
    netlist = corner.netlist.read_text()
    lines = []
    prints = []
    for name, (cell, first, second) in CAPACITORS.items():
        lines.append(f"V{name} {name}_plate 0 dc 0 ac 1")
        lines.append(f"V{name}_sense {name}_ground 0 dc 0")
        for index, fields in enumerate(capacitors_between(subcircuit(netlist, cell), first, second)):
            rest = " ".join(fields[3:])
            lines.append(f"{fields[0][0]}{name}_{index} {name}_plate {name}_ground {rest}")
        prints.append(f"let {name} = imag(i(V{name}_sense))/(2*pi*1k)")
        prints.append(f'echo "{name} = $&{name}"')
    return fill(DECKS / "capacitors.sp", {"HEADER": corner.header,
                                          "CAPACITORS": "\n".join(lines),
                                          "PRINTS": "\n".join(prints)})


def measure_capacitors(corner):
    text = spice.run(corner.directory / "capacitors", "capacitors.sp", capacitor_deck(corner))
    values = {}
    for name in CAPACITORS:
        value = printed(text, name)
        low, high = CAP_RANGE
        if not low <= value <= high:
            raise MeasureError(f"{name} reads {value:.4g} F, outside {low:.3g} to {high:.3g} F")
        values[name] = value
    return values


# OTA2 at DC

def ota2_sweep(corner, folder, start, stop, step):
    text = fill(DECKS / "ota2_dc.sp", {"HEADER": corner.header, "NETLIST": corner.netlist,
                                       "START": f"{start:.9g}", "STOP": f"{stop:.9g}",
                                       "STEP": f"{step:.9g}"})
    spice.run(folder, "ota2_dc.sp", text, outputs=["ota2_dc.dat"])
    table = read_table(folder / "ota2_dc.dat", 3)
    return table[:, 1], table[:, 2]


def input_for(vsum, vout, level, what):
    """Summing node voltage at which the output falls through level."""
    above = vout > level
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if rising.size:
        raise MeasureError(f"OTA2's output rises through {level:.4g} V with its inverting input "
                           f"in the {what} sweep")
    if falling.size != 1:
        raise MeasureError(f"OTA2's output crosses {level:.4g} V {falling.size} times in the "
                           f"{what} sweep, once expected")
    i = int(falling[0])
    return float(np.interp(level, vout[i:i + 2][::-1], vsum[i:i + 2][::-1]))


def measure_ota2(corner, x=X):
    """Offset (summing node against VCM at Vm = 0) and the secant gain to Vm = x Vo."""
    vcm = 0.5 * corner.vdd
    folder = corner.directory / "ota2"
    vsum, vout = ota2_sweep(corner, folder, vcm - COARSE_SPAN, vcm + COARSE_SPAN, COARSE_STEP)
    low = input_for(vsum, vout, vcm + x * VO, "coarse") - 2 * COARSE_STEP
    high = input_for(vsum, vout, vcm, "coarse") + 2 * COARSE_STEP
    vsum, vout = ota2_sweep(corner, folder, low, high, (high - low) / FINE_POINTS)
    rest = input_for(vsum, vout, vcm, "fine")
    loaded = input_for(vsum, vout, vcm + x * VO, "fine")
    if loaded >= rest:
        raise MeasureError("OTA2 needs no input to move its output, so its record is dead")
    return {"offset": rest - vcm, "gain": x * VO / (rest - loaded)}


# one update of the sampler, integrator and electrode switches

def pulse(name, node, opens, closes, high_when_closed, vdd):
    """A switch drive that is closed in HOLD, opens at `opens` after the falling CLK
    edge and closes at `closes` after the rising one."""
    closed, open_ = (vdd, 0.0) if high_when_closed else (0.0, vdd)
    width = HALF + closes - opens - EDGE
    return (f"V{name} {name}_source 0 pulse({closed:g} {open_:g} {HALF + opens:.9g} {EDGE:g} "
            f"{EDGE:g} {width:.9g} {PERIOD:.9g})\nR{name} {name}_source {node} 1k")


def phases(vdd):
    lines = [pulse("r", "r", OPEN_R, CLOSE_R, True, vdd),
             pulse("rb", "rb", OPEN_R, CLOSE_R, False, vdd),
             pulse("a", "a", OPEN_A, CLOSE_R, True, vdd),
             pulse("ab", "ab", OPEN_A, CLOSE_R, False, vdd),
             pulse("eo", "eo", OPEN_EO, CLOSE_EO, True, vdd),
             pulse("eob", "eob", OPEN_EO, CLOSE_EO, False, vdd)]
    # S4b and the reference switches close in SAMPLE only
    width = HALF - CLOSE_B + OPEN_B - EDGE
    for name, low, high in (("b", 0.0, vdd), ("bb", vdd, 0.0)):
        lines.append(f"V{name} {name}_source 0 pulse({low:g} {high:g} {HALF + CLOSE_B:.9g} "
                     f"{EDGE:g} {EDGE:g} {width:.9g} {PERIOD:.9g})\nR{name} {name}_source {name} 1k")
    return "\n".join(lines)


@dataclass
class Update:
    held: float
    step: float
    v1_step: float


def read_update(path):
    wave = measure.read_waveform(path, ("time", "v(vout)", "v(vcm)", "v(v1)"))
    time_ = wave["time"]
    vm = wave["v(vout)"] - wave["v(vcm)"]
    before = 3 * HALF - measure.READ_LEAD
    after = 5 * HALF - measure.READ_LEAD
    stored = 3 * HALF + OPEN_A + EDGE + 20e-9
    moved = 4 * HALF + OPEN_B
    if time_[-1] < after:
        raise MeasureError(f"{path}: record ends at {time_[-1]:.4g} s, before the last read")
    held, updated = np.interp([before, after], time_, vm)
    v1_stored, v1_moved = np.interp([stored, moved], time_, wave["v(v1)"])
    return Update(float(held), float(updated - held), float(v1_moved - v1_stored))


def update_deck(corner, start, x=X, reltol=UPDATE_RELTOL):
    return fill(DECKS / "update.sp", {
        "HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT, "X": x,
        "PHASES": phases(corner.vdd), "VSTART": f"{start:.6g}", "RELTOL": f"{reltol:g}",
        "STOP": f"{5 * HALF:.9g}"})


def run_updates(corner, x=X):
    updates = []
    for label, sign in (("above", 1), ("below", -1)):
        folder = corner.directory / f"update_{label}"
        spice.run(folder, "update.sp", update_deck(corner, x * VO + sign * PROBE, x),
                  outputs=["update.dat"])
        updates.append(read_update(folder / "update.dat"))
    return updates


# parameters of the model

@dataclass
class Parameters:
    a: float
    leak: float
    e: float
    c3: float
    c4: float
    cf: float
    bridge: float
    settling: float
    ota2_offset: float
    ota2_gain: float
    a_block: float
    e_offset: float
    e_injection: float
    x: float = X

    def a_rest(self):
        """The coefficient at rest, which the model scales with C1 + C2."""
        return self.a * (1 - self.x * self.x)


def bridge_sum(x, c0=C0):
    return 2 * c0 / (1 - x * x)


def settling_factor(above, below, c3, bridge, x=X, vo=VO):
    """OTA1's share of the ideal step on V1, from two updates either side of balance.

    V1 moves by -(C1 + C2)/C3 (x Vo - Vm) each SAMPLE when OTA1 settles fully, so the
    difference of the two steps cancels the injection of S_R and OTA1's offset.
    """
    distance = (x * vo - above.held) - (x * vo - below.held)
    if abs(distance) < 1e-3:
        raise MeasureError("the two block runs start from the same Vm")
    ideal = -bridge / c3 * distance
    factor = (above.v1_step - below.v1_step) / ideal
    low, high = S_RANGE
    if not low <= factor <= high:
        raise MeasureError(f"OTA1 settles to {factor:.4g} of its ideal step, outside {low} to "
                           f"{high}, so the sampler did not integrate as it should")
    return factor


def model_parameters(capacitors, ota2, above, below, x=X, vo=VO):
    """a, leak and e of Vm(k) = (1 - l) Vm(k-1) + a (x Vo - Vm(k-1)) + e.

    In HOLD OTA2 holds its summing node at offset - Vm / gain from VCM, and S4b joins
    C4 to that node each SAMPLE, so Cf loses the fraction (C4/Cf)/gain of Vm and gains
    C4 times the offset. Both also divide the update by 1 + (1 + C4/Cf)/gain.
    """
    c3, c4, cf = capacitors["c3"], capacitors["c4"], capacitors["cf"]
    gain, offset = ota2["gain"], ota2["offset"]
    if gain < MIN_GAIN:
        raise MeasureError(f"OTA2's gain is {gain:.4g}, at least {MIN_GAIN} expected")
    bridge = bridge_sum(x)
    settling = settling_factor(above, below, c3, bridge, x, vo)
    ratio = c4 / cf
    divider = 1 + (1 + ratio) / gain
    a = bridge / c3 * ratio * settling / divider
    leak = ratio / gain / divider
    e_offset = ratio * offset / divider

    # The block runs give the whole update, Vm's step = e - l Vm - a_block (Vm - x Vo),
    # so their intercept at balance holds every injection besides OTA2's offset.
    slope = (above.step - below.step) / (above.held - below.held)
    a_block = -slope - leak
    intercept = above.step + slope * (x * vo - above.held)
    e = intercept + leak * x * vo
    low, high = A_RANGE
    for name, value in (("a", a), ("a from the block runs", a_block)):
        if not low <= value <= high:
            raise MeasureError(f"{name} is {value:.4g}, outside {low} to {high}")
    return Parameters(a=a, leak=leak, e=e, c3=c3, c4=c4, cf=cf, bridge=bridge,
                      settling=settling, ota2_offset=offset, ota2_gain=gain, a_block=a_block,
                      e_offset=e_offset, e_injection=e - e_offset, x=x)


def settled_vm(parameters, x=X, vo=VO):
    """The fixed point of the update."""
    p = parameters
    return (p.a * x * vo + p.e) / (p.a + p.leak)


# whole loop on transistors

def start_loop(corner, cycles=LOOP_CYCLES, start=LOOP_START, x=X):
    folder = corner.directory / "loop"
    spice.sequencer_include(folder)
    text = fill(DECKS / "loop.sp", {
        "HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": ROOT,
        "VSTART": f"{x * VO + start:.6g}", "STOP": f"{cycles * PERIOD:.9g}"})
    return folder, spice.start(folder, "loop.sp", text, outputs=["loop.dat"])


def loop_figures(wave, start, x=X, vo=VO):
    """Settled Vm of the whole loop, the limit of its held values' geometric convergence."""
    _, held = measure.held_values(wave["time"], wave["v(clk)"], measure.vm_of(wave))
    if held.size < LOOP_FIT_FIRST + 4:
        raise MeasureError(f"only {held.size} held values in the whole-loop record")
    fit = measure.geometric_convergence(held[LOOP_FIT_FIRST:], "whole loop")
    measure.require_travel(held, fit.limit, LOOP_MIN_TRAVEL, "whole loop")
    distance = float(held[0]) - fit.limit
    if abs(distance) < 0.5 * abs(start):
        raise MeasureError(f"the whole loop starts {1e3 * distance:.3g} mV from its limit, "
                           f"about {1e3 * start:.3g} mV expected")
    # the fit is ruled by the first updates, so the last ones are held to it on their own
    fitted = held[LOOP_FIT_FIRST:]
    curve = fit.limit + fit.distance * fit.ratio ** np.arange(fitted.size)
    tail = float(np.sqrt(np.mean((fitted - curve)[-LOOP_TAIL:] ** 2)))
    if tail > LOOP_TAIL_BAND:
        raise MeasureError(f"the whole loop's last {LOOP_TAIL} held values depart from its "
                           f"geometric convergence by {1e6 * tail:.3g} uV rms, at most "
                           f"{1e6 * LOOP_TAIL_BAND:.3g} uV expected")
    return {"vm": fit.limit, "ratio": fit.ratio, "first": float(held[0]),
            "last": float(held[-1]), "reads": held.size, "tail": tail}


# loop model in Icarus

def run_model(folder, parameters, vm_start, x_start, x_stop=None, x_step=0.0,
              cycles=MODEL_CYCLES, vo=VO, shift=0.0, test=0, pol=0):
    folder.mkdir(parents=True, exist_ok=True)
    values = {"A": parameters.a_rest(), "LEAK": parameters.leak, "E": parameters.e, "VO": vo,
              "SHIFT": shift, "VM_START": vm_start, "X_START": x_start,
              "X_STOP": x_start if x_stop is None else x_stop, "X_STEP": x_step,
              "CYCLES": int(cycles), "TEST": int(test), "POL": int(pol)}
    program = folder / "loop_model.vvp"
    command = ["iverilog", "-g2012", "-s", "loop_model_top", "-o", str(program)]
    for key, value in values.items():
        text = str(value) if isinstance(value, int) else f"{value:.12e}"
        command.append(f"-Ploop_model_top.{key}={text}")
    command += [str(path) for path in RTL]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    (folder / "loop_model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"vvp failed: {run.stderr.strip()[:400]}")
    return model_reads(run.stdout)


def model_reads(text):
    rows = []
    finished = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "done":
            finished = True
        elif fields[0] == "read":
            if len(fields) != 4:
                raise MeasureError(f"model output line is garbled: {line[:80]}")
            try:
                rows.append([float(value) for value in fields[1:]])
            except ValueError:
                raise MeasureError(f"model output line is not numeric: {line[:80]}") from None
    if not finished:
        raise MeasureError("the model run did not finish")
    if len(rows) < 2:
        raise MeasureError("the model printed no held values")
    reads = np.array(rows)
    if not np.all(np.isfinite(reads)):
        raise MeasureError("the model printed a non-finite value")
    return {"time": 1e-9 * reads[:, 0], "x": reads[:, 1], "vm": reads[:, 2]}


def model_settled(reads, last=5, band=1e-9):
    tail = reads["vm"][-last:]
    if np.ptp(tail) > band:
        raise MeasureError(f"the model is still moving by {np.ptp(tail):.3g} V at its end")
    if np.ptp(reads["vm"]) == 0:
        raise MeasureError("the model's Vm never changes")
    return float(tail[-1])


# long records

def transfer_record(folder, parameters):
    first, last, step = TRANSFER
    reads = run_model(folder / "transfer", parameters, vm_start=first * VO, x_start=first,
                      x_stop=last, x_step=step, cycles=TRANSFER_CYCLES)
    rows = []
    for x in np.round(np.arange(first, last + 0.5 * step, step), 6):
        at = np.flatnonzero(np.isclose(reads["x"], x))
        if at.size < 5:
            raise MeasureError(f"the transfer record holds no settled value at x = {x}")
        vm = float(reads["vm"][at[-1]])
        rows.append((x, vm, vm - x * VO))
    return rows


def step_record(folder, parameters, first=0.0, last=X):
    reads = run_model(folder / "step", parameters, vm_start=first * VO, x_start=first,
                      x_stop=last, x_step=last - first, cycles=STEP_CYCLES)
    after = np.flatnonzero(reads["x"] == reads["x"][-1])
    if after.size < STEP_RECORD + 1 or after[0] == 0:
        raise MeasureError("the step record is too short")
    start = after[0] - 1
    rows = []
    for cycle, index in enumerate(range(start, start + STEP_RECORD + 1)):
        rows.append((cycle, float(reads["x"][index]), float(reads["vm"][index])))
    return rows


def settling_cycles(rows, band=measure.SETTLING_BAND):
    held = np.array([row[2] for row in rows])
    cycles, _ = measure.settling_count(held[1:], float(held[0]), band)
    return cycles


def write_csv(path, header, rows):
    lines = [",".join(header)]
    for row in rows:
        lines.append(",".join(f"{value:.9g}" if isinstance(value, float) else str(value)
                              for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


# the bench

def cpu_used():
    """CPU seconds of this process and of the simulators that it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_parameters(corner):
    capacitors = measure_capacitors(corner)
    ota2 = measure_ota2(corner)
    above, below = run_updates(corner)
    return model_parameters(capacitors, ota2, above, below)


def parameter_figures(p):
    return {
        "a": p.a,
        "a_rest": p.a_rest(),
        "a_block": p.a_block,
        "leak": p.leak,
        "e_uv": 1e6 * p.e,
        "e_offset_uv": 1e6 * p.e_offset,
        "e_injection_uv": 1e6 * p.e_injection,
        "c3_pf": 1e12 * p.c3,
        "c4_pf": 1e12 * p.c4,
        "cf_pf": 1e12 * p.cf,
        "bridge_pf": 1e12 * p.bridge,
        "ota1_settling": p.settling,
        "ota2_offset_mv": 1e3 * p.ota2_offset,
        "ota2_gain_db": 20 * math.log10(p.ota2_gain),
        "vm_fixed_point_mv": 1e3 * settled_vm(p),
    }


def run_coefficient(corner):
    """The block runs alone, for the loop coefficient's row and its fault."""
    started = cpu_used()
    corner.directory.mkdir(parents=True, exist_ok=True)
    figures = parameter_figures(block_parameters(corner))
    figures["cpu_s"] = cpu_used() - started
    return figures


def run_bench(corner):
    started = cpu_used()
    corner.directory.mkdir(parents=True, exist_ok=True)

    # the long whole-loop run beside the block runs, two simulations at a time
    loop_folder, loop_job = start_loop(corner)
    try:
        parameters = block_parameters(corner)
    except MeasureError:
        spice.stop(loop_job)
        raise
    loop_log = spice.finish(loop_job)
    wave = measure.read_waveform(loop_folder / "loop.dat", measure.WAVE_COLUMNS)
    transistors = loop_figures(wave, LOOP_START)

    model_folder = corner.directory / "model"
    reads = run_model(model_folder, parameters, vm_start=X * VO + LOOP_START, x_start=X)
    vm_model = model_settled(reads)

    transfer = transfer_record(model_folder, parameters)
    write_csv(corner.directory / "model_transfer.csv", ("x", "vm_v", "error_v"), transfer)
    step = step_record(model_folder, parameters)
    write_csv(corner.directory / "model_step.csv", ("cycle", "x", "vm_v"), step)

    figures = {
        "vm_diff_mv": 1e3 * abs(vm_model - transistors["vm"]),
        "vm_model_mv": 1e3 * vm_model,
        "vm_transistors_mv": 1e3 * transistors["vm"],
    }
    figures.update(parameter_figures(parameters))
    figures.update({
        "loop_ratio": transistors["ratio"],
        "loop_first_mv": 1e3 * transistors["first"],
        "loop_last_mv": 1e3 * transistors["last"],
        "loop_tail_uv": 1e6 * transistors["tail"],
        "model_cycles_1pct": settling_cycles(step),
        "transfer_error_max_uv": 1e6 * max(abs(row[2]) for row in transfer),
        "loop_cpu_s": spice.cpu_seconds(loop_log),
        "cpu_s": cpu_used() - started,
    })
    return figures


# the page of long records

CORNERS = ("tt", "slow_cold", "fast_hot")
PARAMETER_ROWS = (
    ("a", "loop coefficient a at x = 0.25", "{:.5f}"),
    ("a_block", "a from the block runs' update", "{:.5f}"),
    ("leak", "leak l", "{:.3g}"),
    ("e_uv", "charge error e (uV a cycle)", "{:.2f}"),
    ("e_offset_uv", "of which OTA2's offset (uV)", "{:.2f}"),
    ("e_injection_uv", "of which injection (uV)", "{:.2f}"),
    ("c3_pf", "C3 (pF)", "{:.4f}"),
    ("c4_pf", "C4 (pF)", "{:.4f}"),
    ("cf_pf", "Cf (pF)", "{:.4f}"),
    ("ota1_settling", "OTA1 settling factor", "{:.5f}"),
    ("ota2_offset_mv", "OTA2 offset (mV)", "{:.4f}"),
    ("ota2_gain_db", "OTA2 DC gain (dB)", "{:.1f}"),
    ("vm_transistors_mv", "settled Vm, transistors (mV)", "{:.4f}"),
    ("vm_model_mv", "settled Vm, model (mV)", "{:.4f}"),
    ("vm_diff_mv", "difference (mV)", "{:.4f}"),
    ("loop_tail_uv", "last four held values against their fit, rms (uV)", "{:.3f}"),
    ("model_cycles_1pct", "cycles to 1% after the step from 0 to 0.25", "{:.0f}"),
    ("transfer_error_max_uv", "largest transfer error (uV)", "{:.1f}"),
    ("loop_cpu_s", "CPU time of the whole-loop run (s)", "{:.0f}"),
    ("cpu_s", "CPU time of the bench (s)", "{:.0f}"),
)


def read_csv(path):
    lines = Path(path).read_text().splitlines()
    return [[float(value) for value in line.split(",")] for line in lines[1:] if line.strip()]


def source_commit():
    """The commit of the sources that the records came from, marked when the tree differs."""
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                           capture_output=True, text=True)
    if found.returncode != 0:
        raise MeasureError(f"git describe failed: {found.stderr.strip()}")
    return found.stdout.strip()


def rst_table(header, rows):
    cells = [list(header)] + [[str(value) for value in row] for row in rows]
    widths = [max(len(row[i]) for row in cells) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(cells[0], widths)).rstrip(),
             rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
              for row in cells[1:]]
    lines.append(rule)
    return "\n".join(lines)


def last_error(log):
    errors = [line.strip() for line in Path(log).read_text(errors="replace").splitlines()
              if line.startswith("error:")]
    return errors[-1] if errors else "no figures printed"


def report(runs, csv_folder, page, command, netlist, date):
    """Collect the records of the model bench at each corner into CSV files and a page."""
    runs, csv_folder = Path(runs), Path(csv_folder)
    csv_folder.mkdir(parents=True, exist_ok=True)
    figures, transfers, steps, failures = {}, {}, {}, {}
    for corner in CORNERS:
        folder = runs / "spec" / "model" / corner
        log = folder / "command.log"
        if not log.is_file():
            failures[corner] = "not run"
            continue
        found = measure.read_figures(log)
        if "vm_diff_mv" not in found:
            failures[corner] = last_error(log)
            continue
        figures[corner] = found
        transfers[corner] = read_csv(folder / "model_transfer.csv")
        steps[corner] = read_csv(folder / "model_step.csv")
        write_csv(csv_folder / f"transfer_{corner}.csv", ("x", "vm_v", "error_v"),
                  [tuple(row) for row in transfers[corner]])
        write_csv(csv_folder / f"step_{corner}.csv", ("cycle", "x", "vm_v"),
                  [(int(row[0]), row[1], row[2]) for row in steps[corner]])
    if not figures:
        raise MeasureError(f"no corner of {runs} gave figures")
    names = [name for name, _, _ in PARAMETER_ROWS]
    write_csv(csv_folder / "parameters.csv", ("corner",) + tuple(names),
              [(corner,) + tuple(figures[corner].get(name, float("nan")) for name in names)
               for corner in figures])

    done = [corner for corner in CORNERS if corner in figures]
    if date is None:
        stamp = (runs / "spec" / "model" / done[0] / "command.log").stat().st_mtime
        date = time.strftime("%Y-%m-%d", time.gmtime(stamp))
    lines = ["Loop model records", "==================", "",
             f"This page is generated by ``{command}``, which runs the ``model`` bench at each "
             f"corner and then ``python3 -m watcap.model report``. Do not edit it. The runs "
             f"are of {date}, at commit {source_commit()}. The records are also written as CSV files (``transfer_CORNER.csv``, "
             f"``step_CORNER.csv`` and ``parameters.csv``) to ``{csv_folder}``, which is not "
             "committed.", "",
             "The model is ``rtl/loop_model.sv``, driven by ``rtl/sequencer.sv`` in "
             "``rtl/loop_model_top.sv``. Each SAMPLE it applies::", "",
             "    Vm(k) = (1 - l) Vm(k-1) + a (x Vo - Vm(k-1)) + e", "",
             "with a scaled by (1 - 0.25^2) / (1 - x^2), as C1 + C2 is. The ``model`` bench "
             "takes a, l and e at each corner from block runs of the circuits, with "
             f"{netlist}. The capacitors are read from the netlist and simulated at the "
             "corner. OTA1's settling and the injection come from two updates of the sampler, "
             "integrator and electrode switches, one either side of balance, and OTA2's offset "
             "and gain from its DC transfer. The whole loop on transistors runs 14 cycles at "
             "x = 0.25 from 20 mV above the answer, and its settled Vm is the limit of the held "
             "values' geometric convergence. The ``coefficient`` bench makes the same block "
             "runs alone for the ``loop_coefficient`` row and its fault. The transfer and step "
             "records below are the model's.", "",
             "Parameters and agreement", "------------------------", ""]
    lines.append(rst_table(["Figure"] + done,
                           [[label] + [form.format(figures[c][name]) if name in figures[c]
                                       else "" for c in done]
                            for name, label, form in PARAMETER_ROWS]))
    lines.append("")
    for corner in CORNERS:
        if corner in failures:
            lines.append(f"The run at {corner} gave no figures ({failures[corner]}).")
            lines.append("")

    lines += ["Transfer", "--------", "",
              "x steps from -0.25 to +0.25 by 0.01, and Vm is read after "
              f"{TRANSFER_CYCLES} cycles at each step. The error is Vm - x Vo. Every fifth "
              "point is listed here, and all of them are in the CSV files.", ""]
    rows = []
    for index, row in enumerate(transfers[done[0]]):
        if index % 5:
            continue
        cells = [f"{row[0]:+.2f}"]
        for c in done:
            cells += [f"{1e3 * transfers[c][index][1]:.4f}", f"{1e3 * transfers[c][index][2]:+.4f}"]
        rows.append(cells)
    header = ["x"]
    for c in done:
        header += [f"{c} Vm (mV)", f"{c} error (mV)"]
    lines.append(rst_table(header, rows))
    lines += ["", "Step response", "-------------", "",
              "x steps from 0 to 0.25 in the HOLD before a SAMPLE, as in the settling bench, "
              "so cycle k carries k - 1 updates. Cycle 0 is the last read before the step.", ""]
    rows = []
    for cycle in range(0, 31):
        rows.append([str(cycle)] + [f"{1e3 * steps[c][cycle][2]:.3f}" for c in done])
    lines.append(rst_table(["Cycle"] + [f"{c} Vm (mV)" for c in done], rows))
    lines.append("")
    Path(page).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m watcap.model")
    commands = parser.add_subparsers(dest="action")
    records = commands.add_parser("report", help="collect the runs' long records")
    records.add_argument("runs")
    records.add_argument("--csv", required=True)
    records.add_argument("--rst", required=True)
    records.add_argument("--command", default="make model-records")
    records.add_argument("--netlist", default="the sampler as extracted from its layout and "
                         "the other blocks as schematics")
    records.add_argument("--date", help="date of the runs (default: that of their logs)")
    commands.add_parser("coefficient", help="the block runs alone: a, the leak and e")
    args = parser.parse_args(argv)
    try:
        if args.action == "report":
            report(args.runs, args.csv, args.rst, args.command, args.netlist, args.date)
            return 0
        if args.action == "coefficient":
            figures = run_coefficient(Corner.from_environment())
        else:
            figures = run_bench(Corner.from_environment())
    except MeasureError as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1
    print(measure.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
