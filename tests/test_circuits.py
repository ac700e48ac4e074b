import math
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# fitted range of the sg13_hv models, in metres
WIDTH_RANGE = (0.3e-6, 10e-6)
LENGTH_MIN = {"sg13_hv_nmos": 0.45e-6, "sg13_hv_pmos": 0.40e-6}
LENGTH_MAX = 10e-6
MOS_MODELS = tuple(LENGTH_MIN)

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_value(text, params):
    """A number with an SI suffix, or a {braced} expression of the given parameters."""
    text = text.strip().lower()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        names = {name: value for name, value in params.items()}
        names["sqrt"] = math.sqrt
        expression = re.sub(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])(?![\w])",
                            lambda match: repr(float(match.group(1)) * SUFFIXES[match.group(2)]),
                            expression)
        return float(eval(expression, {"__builtins__": {}}, names))
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def split_instance(line):
    """Nodes and the subcircuit or model name, and the name=value parameters."""
    tokens = re.sub(r"\s*=\s*", "=", line).split()
    positional = [token for token in tokens if "=" not in token]
    params = dict(token.split("=", 1) for token in tokens if "=" in token)
    return positional, {key.lower(): value for key, value in params.items()}


def parse_netlist(text):
    """Subcircuits as {name: (default params, [instance lines])}, top level under ''."""
    subckts = {"": ({}, [])}
    current = ""
    for line in logical_lines(text):
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            positional, params = split_instance(line)
            current = positional[1].lower()
            subckts[current] = (params, [])
        elif lowered.startswith(".ends"):
            current = ""
        elif lowered[0] == "x":
            subckts[current][1].append(line)
    return subckts


def mos_devices(files, models=MOS_MODELS):
    """Every device of the given models (sg13_hv MOS unless told) with w, l and ng resolved, once for
    each parameter set that reaches it."""
    subckts = {}
    for path in files:
        for name, body in parse_netlist(Path(path).read_text()).items():
            if name:
                subckts[name] = body

    callers = {name: [] for name in subckts}
    for name, (_, lines) in subckts.items():
        for line in lines:
            positional, params = split_instance(line)
            target = positional[-1].lower()
            if target in callers:
                callers[target].append((name, params))

    resolved = {}

    def environments(name):
        if name not in resolved:
            defaults = {key: spice_value(value, {}) for key, value in subckts[name][0].items()}
            found = []
            for caller, params in callers[name]:
                for outer in environments(caller):
                    found.append(dict(defaults, **{key: spice_value(value, outer)
                                                   for key, value in params.items()}))
            resolved[name] = found or [defaults]
        return resolved[name]

    devices = []
    for name, (_, lines) in subckts.items():
        for values in environments(name):
            for line in lines:
                positional, params = split_instance(line)
                model = positional[-1].lower()
                if model not in models:
                    continue
                width = spice_value(params["w"], values)
                length = spice_value(params["l"], values)
                fingers = spice_value(params.get("ng", "1"), values)
                devices.append((name, positional[0], model, width, length, fingers))
    return devices


def range_violations(devices):
    found = []
    for subckt, device, model, width, length, fingers in devices:
        finger = width / fingers
        if not WIDTH_RANGE[0] * (1 - 1e-9) <= finger <= WIDTH_RANGE[1] * (1 + 1e-9):
            found.append(f"{subckt}.{device}: {1e6 * finger:.3g} um a finger")
        if not LENGTH_MIN[model] * (1 - 1e-9) <= length <= LENGTH_MAX * (1 + 1e-9):
            found.append(f"{subckt}.{device}: L = {1e6 * length:.3g} um")
    return found


# the check itself

def test_range_check_finds_a_wide_device(tmp_path):
    netlist = tmp_path / "wide.spice"
    netlist.write_text(".subckt wide D G S B\nXM1 D G S B sg13_hv_pmos w=12u l=1u\n.ends wide\n")
    assert range_violations(mos_devices([netlist])) == ["wide.XM1: 12 um a finger"]


def test_range_check_divides_by_fingers(tmp_path):
    netlist = tmp_path / "fingers.spice"
    netlist.write_text(".subckt fingers D G S B\nXM1 D G S B sg13_hv_pmos w=12u l=1u ng=2\n.ends\n")
    assert range_violations(mos_devices([netlist])) == []


def test_range_check_resolves_instance_parameters(tmp_path):
    netlist = tmp_path / "delay.spice"
    netlist.write_text(
        ".subckt slow A Y l=4u\nXM1 Y A 0 0 sg13_hv_nmos w=0.3u\n+ l={l}\n.ends\n"
        ".subckt top A Y\nx1 A Y slow l=20u\nx2 A Y slow\n.ends\n")
    assert range_violations(mos_devices([netlist])) == ["slow.XM1: L = 20 um"]


def test_range_check_takes_the_length_floor_of_each_type(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text(".subckt short D G S B\nXP D G S B sg13_hv_pmos w=1u l=0.4u\n"
                       "XN D G S B sg13_hv_nmos w=1u l=0.4u\n.ends\n")
    assert range_violations(mos_devices([netlist])) == ["short.XN: L = 0.4 um"]


def test_range_check_rejects_a_garbled_size(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt garbled D G S B\nXM1 D G S B sg13_hv_nmos w=abc l=1u\n.ends\n")
    with pytest.raises(ValueError, match="not a SPICE number"):
        mos_devices([netlist])


# the circuits

CIRCUITS = sorted((ROOT / "circuits").glob("*.spice"))


def test_circuits_are_found():
    assert len(mos_devices(CIRCUITS)) > 100


def test_every_mos_is_inside_the_fitted_range():
    assert range_violations(mos_devices(CIRCUITS)) == []


# one MIM device may not exceed 5,625 um2, so larger capacitors are split into units

MIM_AREA_MAX = 5625e-12


def oversized_mims(devices):
    return [f"{subckt}.{device}: {1e12 * width * length:.0f} um2"
            for subckt, device, _, width, length, _ in devices if width * length > MIM_AREA_MAX]


def test_mim_check_finds_a_large_device(tmp_path):
    netlist = tmp_path / "large.spice"
    netlist.write_text(".subckt large A B\nXC A B cap_cmim w=80u l=80u\n.ends\n")
    assert oversized_mims(mos_devices([netlist], ("cap_cmim",))) == ["large.XC: 6400 um2"]


def test_every_mim_is_within_the_largest_device():
    mims = mos_devices(CIRCUITS, ("cap_cmim",))
    assert len(mims) > 10
    assert oversized_mims(mims) == []


# devices that a stability bench writes out because its loop closes inside a block

COPIES = {
    "ota1_loop.sp": ("sampler.spice", "sampler", ["XC3", "XSRN", "XSRP", "XSM", "XSMCN", "XSMCP"]),
    "ota2_loop.sp": ("integrator.spice", "integrator", ["XCF1", "XCF2", "XCF3", "XCF4"]),
}


def instance_sizes(lines, names):
    sizes = {}
    for line in lines:
        positional, params = split_instance(line)
        if positional[0].upper() in names:
            sizes[positional[0].upper()] = (positional[-1].lower(), params)
    return sizes


@pytest.mark.parametrize("bench", sorted(COPIES))
def test_bench_copies_match_their_block(bench):
    circuit, subckt, names = COPIES[bench]
    block = instance_sizes(parse_netlist((ROOT / "circuits" / circuit).read_text())[subckt][1], names)
    copy = instance_sizes(parse_netlist((ROOT / "benches" / bench).read_text())[""][1], names)
    assert sorted(block) == sorted(names)
    assert copy == block


# SPICE folds case, so an internal node spelled like a port in other case is that port

def port_case_clashes(path):
    """Nodes of each subcircuit that equal one of its ports only when case is ignored."""
    found = []
    ports = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        positional, _ = split_instance(line)
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            current = positional[1]
            ports = {port.lower(): port for port in positional[2:]}
        elif lowered.startswith(".ends"):
            current = None
        elif current and lowered[0] == "x":
            for node in positional[1:-1]:
                port = ports.get(node.lower())
                if port is not None and node != port:
                    found.append(f"{current}.{positional[0]}: {node} is port {port}")
    return found


def test_case_check_finds_a_node_named_like_a_port(tmp_path):
    netlist = tmp_path / "clash.spice"
    netlist.write_text(".subckt gate VDD VSS SAMPLE OUT\nXMN sample A VSS VSS sg13_hv_nmos w=1u l=1u\n"
                       "XMP OUT SAMPLE VDD VDD sg13_hv_pmos w=1u l=1u\n.ends gate\n")
    assert port_case_clashes(netlist) == ["gate.XMN: sample is port SAMPLE"]


def test_case_check_passes_ports_spelled_as_declared(tmp_path):
    netlist = tmp_path / "clean.spice"
    netlist.write_text(".subckt gate VDD VSS SAMPLE OUT\nXMN sample_b SAMPLE VSS VSS sg13_hv_nmos w=1u l=1u\n"
                       "XMP OUT sample_b VDD VDD sg13_hv_pmos w=1u l=1u\n.ends gate\n")
    assert port_case_clashes(netlist) == []


def test_case_check_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        port_case_clashes(tmp_path / "missing.spice")


@pytest.mark.parametrize("path", CIRCUITS, ids=[path.name for path in CIRCUITS])
def test_no_internal_node_is_a_port_in_other_case(path):
    assert port_case_clashes(path) == []
