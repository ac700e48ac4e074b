import argparse
import cmath
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from watcap import spice
from watcap.measure import MeasureError, environment

BOLTZMANN = 1.380649e-23
PERIOD = 31.25e-6
F_OUT = 10.0

C3 = 5.0e-12
C4 = 2.59e-12
CF = 20.0e-12
C0 = 4.83e-12
BRIDGE = 2 * C0
PM_PAD = 2.0e-12
ELECTRODE_PAD = 2.0e-12
LOOP_A = BRIDGE / CF * C4 / C3
OTA2_SCALE = C3 / BRIDGE

# S4a opens at this delay after S_R in the transient, the shortest that the phase
# generator gives; the CDS samples are half a period apart
S4A_DELAY = 52e-9
CDS_DELAY = PERIOD / 2

SENSOR_DAMPING = 10.31e-3
SENSOR_STIFFNESS = 150.0
SENSOR_GAP = 3.1e-6
VO = 1.0

OP_BOUND = 0.05
SWITCH_FACTOR = 1.5
NOISE_SWEEP = "dec 20 0.1 1g"
SWITCH_GATES = {"r", "rb", "m", "mb", "mc", "mcb"}
BENCH = Path(__file__).resolve().parent.parent / "benches" / "noise"


class NoiseError(RuntimeError):
    """A simulation that failed or an output that could not be read."""


# arithmetic

def kelvin(temp_c):
    return temp_c + 273.15


def ktc_variance(capacitance, temp_c):
    """Voltage variance kT/C left on a capacitance when a switch opens."""
    return BOLTZMANN * kelvin(temp_c) / capacitance


def aliased_density(variance, period=PERIOD):
    """One-sided density of a white sequence of one sample a period, spread over 0 to fs/2."""
    return math.sqrt(2.0 * variance * period)


def loop_transfer(frequency=F_OUT, a=LOOP_A, period=PERIOD):
    """|Vm / e| for Vm(k) = (1 - a) Vm(k-1) + e(k); about 1/a near DC."""
    return 1.0 / abs(1.0 - (1.0 - a) * cmath.exp(-2j * math.pi * frequency * period))


def cycle_error_density(variance, frequency=F_OUT, a=LOOP_A, period=PERIOD):
    """Density of Vm at frequency for a per-cycle error of this variance, in V/rtHz."""
    return aliased_density(variance, period) * loop_transfer(frequency, a, period)


def cds_weight(frequency, delay=CDS_DELAY):
    """Share of a sample's noise at this frequency that survives the difference of two
    samples delay apart: 2 sin^2 averages to 1 for white noise and vanishes near DC."""
    return 2.0 * np.sin(np.pi * np.asarray(frequency) * delay) ** 2


def integrate(frequency, psd, weight=None):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if weight is not None:
        psd = psd * weight
    return float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(frequency)))


def thermal_ratio(onoise, inoise, temp_c):
    """Device noise against 4kTR, R from the test node's impedance onoise/inoise."""
    if not (onoise > 0 and inoise > 0):
        raise NoiseError(f"no noise to compare: onoise {onoise}, inoise {inoise}")
    resistance = onoise / inoise
    return onoise ** 2 / (4 * BOLTZMANN * kelvin(temp_c) * resistance), resistance


def mechanical_density(temp_c, vo=VO):
    force = math.sqrt(4 * BOLTZMANN * kelvin(temp_c) * SENSOR_DAMPING)
    return force / (SENSOR_STIFFNESS * SENSOR_GAP) * vo


# reading ngspice

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"unreadable value in '{line.strip()}'") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"not printed: {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(found[name])]
    if bad:
        raise NoiseError(f"not finite: {', '.join(bad)}")
    return found


def read_raw(path):
    """An ASCII rawfile as {name: [arrays in file order]}; names may repeat."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path}: not written")
    lines = path.read_text().splitlines()
    names, points, values = [], None, []
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            index += 1
            while index < len(lines) and lines[index].startswith("\t"):
                names.append(lines[index].split("\t")[2])
                index += 1
            continue
        elif line.startswith("Values:"):
            for token in " ".join(lines[index + 1:]).split():
                values.append(token)
            break
        index += 1
    if not names or not points:
        raise NoiseError(f"{path}: no variables or points")
    width = len(names) + 1
    if len(values) != points * width:
        raise NoiseError(f"{path}: {len(values)} values for {points} points of {len(names)} variables")
    try:
        table = np.array(values, dtype=float).reshape(points, width)[:, 1:]
    except ValueError:
        raise NoiseError(f"{path}: unreadable values") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: values that are not finite")
    columns = {}
    for position, name in enumerate(names):
        columns.setdefault(name, []).append(table[:, position])
    return columns


# the circuit

def switch_devices(netlist_text):
    """Instances of the sampler whose gate is a switch phase, lower case."""
    inside, found = False, set()
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "sampler"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXmM" and len(words) > 5 and "sg13_hv" in line:
            if words[2].lower() in SWITCH_GATES:
                found.add(words[0].lower())
    return found


def group_of(name, sampler_switches):
    """The block that a noise generator belongs to, from its flattened name."""
    path = name.lower()
    path = re.sub(r"^[io]noise_", "", path)
    path = re.sub(r"^[a-z]\.", "", path)
    parts = path.split(".")
    top = parts[0]
    if top == "xsampler":
        return "switch" if len(parts) > 1 and parts[1] in sampler_switches else "ota1"
    if top == "xintegrator":
        return "ota2" if len(parts) > 1 and parts[1] == "xota" else "switch"
    if top == "xbias":
        return "bias"
    if top == "xexcitation":
        return "electrode"
    if re.match(r"r(cm|refp|refn)(_|$)", top):
        return "reference"
    return "other"


@dataclass
class Spectrum:
    frequency: np.ndarray
    groups: dict
    white: dict
    total: np.ndarray

    def psd(self, groups, white_only=False):
        source = self.white if white_only else self.groups
        result = np.zeros_like(self.frequency)
        for group in groups:
            result = result + source.get(group, 0.0)
        return result


def spectrum(raw, sampler_switches):
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise NoiseError("noise plot without frequency or onoise_spectrum")
    frequency = raw["frequency"][0]
    total = raw["onoise_spectrum"][0] ** 2
    groups, white = {}, {}
    names = [name for name in raw if name.startswith("onoise_") and name != "onoise_spectrum"]
    # a device's own total stands beside its generators, so only generators are summed
    totals = {name for name in names if any(other.startswith(name + "_") for other in names)}
    for name in names:
        if name in totals:
            continue
        columns = raw[name]
        group = group_of(name, sampler_switches)
        for column in columns:
            power = column ** 2
            groups[group] = groups.get(group, 0.0) + power
            if "flicker" not in name and "1/f" not in name:
                white[group] = white.get(group, 0.0) + power
    if not groups:
        raise NoiseError("noise plot without contributions of single devices")
    assigned = sum(groups.values())
    if not np.allclose(assigned, total, rtol=0.02, atol=1e-40):
        raise NoiseError("the devices' contributions do not add up to the total output noise")
    return Spectrum(frequency, groups, white, total)


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    return Corner(os.environ.get("SIGNOFF_CORNER", "?"), environment("SIGNOFF_VDD"),
                  environment("SIGNOFF_TEMP"), Path(environment("SIGNOFF_HEADER", str)),
                  Path(environment("SIGNOFF_NETLIST", str)), Path(environment("SIGNOFF_DIR", str)))


def fill(template, corner, **fields):
    values = {"HEADER": corner.header, "NETLIST": corner.netlist, "ROOT": spice.ROOT, **fields}
    return spice.fill(BENCH / template, values)


# device check

DEVICE_CHECKS = {
    "rppd": "rppd",
    "sr": "sr",
    "eo": "eo",
    "er_vrefp": "erp",
    "er_vrefn": "ern",
    "er_vrefp_nmos": "hn",
    "er_vrefn_pmos": "lp",
}
# the weak half of a reference switch is printed, but its partner carries the switch
CHECKED_SWITCHES = ("sr", "eo", "er_vrefp", "er_vrefn")


def device_check(corner):
    sources = "\n".join(f"I{node} 0 {node} dc 0 ac 1" for node in DEVICE_CHECKS.values())
    runs = []
    for name, node in DEVICE_CHECKS.items():
        runs += [f"noise v({node}) I{node} lin 1 100k 100k",
                 f"let onoise = onoise_spectrum", f"let inoise = inoise_spectrum",
                 f'echo "{name}_onoise = $&onoise"', f'echo "{name}_inoise = $&inoise"']
    text = spice.run(corner.folder, "devices.sp",
                     fill("devices.sp", corner, SOURCES=sources, RUNS="\n".join(runs)))
    names = [f"{name}_{kind}" for name in DEVICE_CHECKS for kind in ("onoise", "inoise")]
    figures = parse_figures(text, names)
    ratios = {}
    for name in DEVICE_CHECKS:
        ratios[name] = thermal_ratio(figures[f"{name}_onoise"], figures[f"{name}_inoise"], corner.temp)
    return ratios


def within_factor(ratio, factor=SWITCH_FACTOR):
    return 1.0 / factor <= ratio <= factor


# phase decks

PHASES = {
    "hold": dict(R=1, A=1, B=0, EO=1, ER=0,
                 dcpath=["Rdc_cf vout xintegrator.sum 1e9 noisy=0"],
                 outputs=[("hold_v1", "v(v1,vcm)"), ("hold_vout", "v(vout,vcm)")]),
    "sample": dict(R=0, A=0, B=1, EO=0, ER=1,
                   dcpath=["Rdc_cf vout xintegrator.sum 1e9 noisy=0", "Rdc_c3 v1 pm 1e9 noisy=0"],
                   outputs=[("sample_cf", "v(vout,xintegrator.sum)")]),
}
OP_NODES = {"v1": "v(v1)", "pm": "v(pm)", "vout": "v(vout)", "sum": "v(xintegrator.sum)"}


def phase_run(corner, phase):
    setting = PHASES[phase]
    printing = []
    for node, expression in OP_NODES.items():
        printing += [f"let op_{node} = {expression}", f'echo "{phase}_op_{node} = $&op_{node}"']
    analyses = []
    for number, (name, output) in enumerate(setting["outputs"]):
        analyses += [f"noise {output} Vcm {NOISE_SWEEP} 1",
                     f"setplot noise{2 * number + 1}", f"write {name}.raw", "setplot const"]
    text = fill("phase.sp", corner, PHASE=phase.upper(),
                R=setting["R"], A=setting["A"], B=setting["B"], EO=setting["EO"], ER=setting["ER"],
                DCPATH="\n".join(setting["dcpath"]), OPPRINT="\n".join(printing),
                NOISE="\n".join(analyses))
    text = spice.run(corner.folder, f"{phase}.sp", text, operating_point=True,
                     outputs=[f"{name}.raw" for name, _ in setting["outputs"]])
    op = parse_figures(text, [f"{phase}_op_{node}" for node in OP_NODES])
    raws = {name: read_raw(corner.folder / f"{name}.raw") for name, _ in setting["outputs"]}
    return {key.split("_op_")[1]: value for key, value in op.items()}, raws


# transient with driven phases

T1, T2, T3, T4 = PERIOD / 2, PERIOD, 1.5 * PERIOD, 2 * PERIOD
TRANSIENT_READS = {
    "v1_before": ("v(v1)", T1 - 10e-9),
    "v1_stored": ("v(v1)", T1 + S4A_DELAY + 1e-9),
    "v1_settled": ("v(v1)", T2 - 100e-9),
    "hold_v1": ("v(v1)", T3 - 0.5e-6),
    "hold_pm": ("v(pm)", T3 - 0.5e-6),
    "hold_vout": ("v(vout)", T3 - 0.5e-6),
    "hold_sum": ("v(xintegrator.sum)", T3 - 0.5e-6),
    "sample_v1": ("v(v1)", T4 - 100e-9),
    "sample_pm": ("v(pm)", T4 - 100e-9),
    "sample_vout": ("v(vout)", T4 - 100e-9),
    "sample_sum": ("v(xintegrator.sum)", T4 - 100e-9),
}


KICK_FC = 10


def transient_run(corner, kick=KICK_FC):
    measures = []
    for name, (expression, time) in TRANSIENT_READS.items():
        measures += [f"meas tran tr_{name} find {expression} at={time:.6e}",
                     f'echo "tran_{name} = $&tr_{name}"']
    text = spice.run(corner.folder, f"transient_kick{kick}.sp",
                     fill("transient.sp", corner, KICK=kick, MEASURES="\n".join(measures)))
    figures = parse_figures(text, [f"tran_{name}" for name in TRANSIENT_READS])
    return {name[5:]: value for name, value in figures.items()}


def residue_fraction(kicked, plain):
    """Share of a charge step on PM that V1 has not yet taken when S4a opens."""
    def change(name):
        return kicked[name] - plain[name]

    step = change("v1_settled") - change("v1_before")
    if abs(step) < 0.5e-3:
        raise NoiseError(f"V1 moved {step * 1e3:.3f} mV for the charge step on PM, too little to read OTA1's settling")
    fraction = (change("v1_settled") - change("v1_stored")) / step
    # Above 1 when V1 has followed PM's jump through C3 and not yet turned back.
    if not 0.0 <= fraction <= 2.0:
        raise NoiseError(f"unsettled fraction {fraction:.3f} of V1's step at S4a is outside 0 to 2")
    return fraction


# the estimate

def read_variance(hold):
    """White noise of VOUT in HOLD, which a single read of the output carries."""
    vout = hold["hold_vout"]
    return integrate(vout.frequency, vout.psd(["ota2", "bias"], white_only=True))


def terms(corner, hold, sample, residue, electrode_scale=(1.0, 1.0)):
    """Every term as a variance of Vm's per-cycle error, except ota2_offset, a density.
    electrode_scale multiplies the electrode switches' noise in HOLD and in SAMPLE."""
    temp = corner.temp
    weight_hold = cds_weight(hold["hold_v1"].frequency)
    weight_sample = cds_weight(sample["sample_cf"].frequency)
    v1 = hold["hold_v1"]
    cf = sample["sample_cf"]
    vout = hold["hold_vout"]
    to_vm = C4 / CF

    def cds(groups):
        held = to_vm ** 2 * integrate(v1.frequency, v1.psd(groups), weight_hold)
        sampled = integrate(cf.frequency, cf.psd(groups), weight_sample)
        return held + sampled

    # electrode switches count with the references; bias noise with OTA1 in the CDS
    # samples and with OTA2 on VOUT
    held_scale, sampled_scale = electrode_scale
    references = to_vm ** 2 * integrate(v1.frequency, v1.psd(["reference"]) + held_scale * v1.psd(["electrode"]),
                                        weight_hold)
    references += integrate(cf.frequency, cf.psd(["reference"]) + sampled_scale * cf.psd(["electrode"]),
                            weight_sample)
    vout_white = read_variance(hold)
    # OTA2's noise moves PM through the bridge before S4a opens
    coupled = to_vm ** 2 * integrate(v1.frequency, v1.psd(["ota2"]), weight_hold)
    offset_psd = np.interp(math.log(F_OUT), np.log(vout.frequency), vout.psd(["ota2", "bias"]))
    unassigned = (to_vm ** 2 * integrate(v1.frequency, v1.psd(["other"]), weight_hold)
                  + integrate(cf.frequency, cf.psd(["other"]), weight_sample))

    # charge on PM when S_R opens, sqrt(kT C) with C3, the bridge and the pad to AC ground
    reset_charge = BOLTZMANN * kelvin(temp) * (C3 + BRIDGE + PM_PAD)
    electrode_charge = 2 * BOLTZMANN * kelvin(temp) * C0 ** 2 / (C0 + ELECTRODE_PAD)
    variances = {
        "ota1_cds": cds(["ota1", "bias"]),
        "ota2_s4b": integrate(cf.frequency, cf.psd(["ota2"], white_only=True)),
        "ota2_electrodes": LOOP_A ** 2 * vout_white + coupled,
        "sr_residue": (to_vm * residue / C3) ** 2 * reset_charge,
        "ktc_c4": 2 * BOLTZMANN * kelvin(temp) * C4 / CF ** 2,
        "ktc_electrodes": (to_vm / C3) ** 2 * electrode_charge,
        "references": references,
        "unassigned": unassigned,
    }
    densities = {name: cycle_error_density(value) for name, value in variances.items()}
    densities["ota2_offset"] = OTA2_SCALE * math.sqrt(offset_psd)
    # the reader's own sample of VOUT in HOLD, outside the loop
    densities["ota2_read"] = aliased_density(vout_white)
    return densities, variances


def tester_noise(hold, variances):
    """rms noise of one read of VOUT, and of the loop's error a update, which a tester
    reading the self-test shift sees."""
    return math.sqrt(read_variance(hold)), math.sqrt(sum(variances.values()))


def op_check(hold_op, sample_op, transient):
    rows = []
    for phase, op in (("hold", hold_op), ("sample", sample_op)):
        for node in OP_NODES:
            rows.append((f"{phase}_{node}", op[node], transient[f"{phase}_{node}"]))
    worst = max(abs(op - tran) for _, op, tran in rows)
    return rows, worst


def estimate(corner):
    corner.folder.mkdir(parents=True, exist_ok=True)
    netlist_text = corner.netlist.read_text()
    switches = switch_devices(netlist_text)
    if not switches:
        raise NoiseError(f"{corner.netlist}: no switch devices found in the sampler")

    figures, notes = {}, []
    ratios = device_check(corner)
    for name, (ratio, resistance) in ratios.items():
        figures[f"thermal_ratio_{name}"] = ratio
        figures[f"resistance_{name}_kohm"] = resistance / 1e3
    if not within_factor(ratios["rppd"][0]):
        raise NoiseError(f"rppd makes {ratios['rppd'][0]:.3f} of 4kTR in .noise, outside a factor {SWITCH_FACTOR}")
    bad = [name for name in CHECKED_SWITCHES if not within_factor(ratios[name][0])]
    # 4kT Ron of a switch at its operating point in place of what .noise gave; S_R's
    # noise is never taken from .noise, only its kT/C
    held_scale = 1.0 / ratios["eo"][0] if "eo" in bad else 1.0
    sampled_scale = 1.0
    if "er_vrefp" in bad or "er_vrefn" in bad:
        sampled_scale = 2.0 / (ratios["er_vrefp"][0] + ratios["er_vrefn"][0])
    if bad:
        notes.append(f"switches outside a factor {SWITCH_FACTOR} of 4kT Ron in .noise: {', '.join(bad)}; "
                     "the electrode switches' noise is scaled to 4kT Ron")
    figures["switch_noise_replaced"] = float(held_scale != 1.0 or sampled_scale != 1.0)

    hold_op, hold = phase_run(corner, "hold")
    sample_op, sample = phase_run(corner, "sample")
    hold_spectra = {name: spectrum(raw, switches) for name, raw in hold.items()}
    sample_spectra = {name: spectrum(raw, switches) for name, raw in sample.items()}

    transient = transient_run(corner)
    residue = residue_fraction(transient, transient_run(corner, kick=0))
    figures["sr_residue_fraction"] = residue

    rows, worst = op_check(hold_op, sample_op, transient)
    for name, op, tran in rows:
        figures[f"op_{name}_v"] = op
        figures[f"tran_{name}_v"] = tran
    figures["op_error_mv"] = worst * 1e3

    densities, variances = terms(corner, hold_spectra, sample_spectra, residue, (held_scale, sampled_scale))
    for name, density in densities.items():
        figures[name] = density * 1e6
    read, update = tester_noise(hold_spectra, variances)
    figures["read_noise_uv"] = read * 1e6
    figures["update_noise_uv"] = update * 1e6
    figures["vn_uv_rthz"] = math.sqrt(sum(density ** 2 for density in densities.values())) * 1e6
    figures["mechanical"] = mechanical_density(corner.temp) * 1e6
    figures["loop_transfer"] = loop_transfer()
    if worst > OP_BOUND:
        notes.append(f"an operating point differs from the transient by {worst * 1e3:.1f} mV, "
                     f"more than {OP_BOUND * 1e3:.0f} mV")
        return figures, notes, False
    return figures, notes, True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output noise of Vm at 10 Hz, estimated from .noise runs")
    parser.parse_args(argv)
    print("note: vn_uv_rthz is an estimate and not a simulation of the switched loop, because ngspice has "
          "no periodic noise analysis and its devices are silent in a transient; each term comes from "
          ".noise of a block held in the phase in which it is sampled, or from kT/C")
    try:
        corner = corner_from_environment()
        figures, notes, ok = estimate(corner)
    except (NoiseError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    for note in notes:
        print(f"note: {note}")
    if not ok:
        print("error: operating point check failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
