import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from watcap.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SEQUENCER = ROOT / "benches" / "sequencer_cosim.spice"
SEQUENCER_PROGRAM = ROOT / "build" / "rtl" / "sequencer.vvp"
SEQUENCER_ARGS = 'sim_args=["$ROOT/build/rtl/sequencer.vvp"]'
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# A run whose log holds one of these has not simulated what its deck asked for,
# whatever its exit status. d_cosim only warns when Icarus found no program.
FAILURES = ("timestep too small", "simulation(s) aborted", "interrupted due to error",
            "no such vector", "cannot open", "could not find", "unable to open", "unknown subckt",
            "fatal", "doanalyses:", "mismatched xspice/co-simulator")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
OPERATING_POINT_FAILURE = "source stepping failed"


class SpiceError(MeasureError):
    """An ngspice run that failed or left out what its deck asked for."""


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def write_init(folder):
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             f"setcs sourcepath = ( $sourcepath {kit() / 'libs.tech/ngspice/models'} )"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise SpiceError(f"{osdi / name}: file not found")
        lines.append(f"osdi '{osdi / name}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def fill(template, values):
    """A deck template with each @KEY@ replaced, refusing a key that has no value."""
    text = Path(template).read_text()

    def value(match):
        key = match.group(1)
        if key not in values:
            raise SpiceError(f"{template}: no value for @{key}@")
        return str(values[key])

    return re.sub(r"@([A-Z_]+)@", value, text)


def sequencer_include(folder, program=SEQUENCER_PROGRAM):
    """The sequencer's d_cosim subcircuit, written into a run folder, with its Icarus
    program linked in beside it.

    ngspice lowers the case of the whole deck, sim_args included, so an absolute path
    with a capital letter names no file. The link has a lower-case name and sim_args
    names it relative to the run folder, where ngspice runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = Path(program).resolve()
    if not program.is_file():
        raise SpiceError(f"{program}: file not found (make rtl builds it)")
    text = SEQUENCER.read_text()
    if text.count(SEQUENCER_ARGS) != 1:
        raise SpiceError(f"{SEQUENCER}: expected {SEQUENCER_ARGS} once")
    link = folder / "sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(program)
    path = folder / "sequencer_cosim.spice"
    path.write_text(text.replace(SEQUENCER_ARGS, f'sim_args=["./{link.name}"]'))
    return path


def cosim_programs(text, folder):
    """Check that every d_cosim program of a deck, and of the files that it includes,
    is found from the run folder once ngspice has lowered its case.

    ngspice can hang when Icarus finds no program, so the run is refused before it starts.
    """
    folder = Path(folder)
    texts = [text]
    for name in re.findall(r"^\.include\s+['\"]?([^'\"\s]+)", text, re.IGNORECASE | re.MULTILINE):
        path = folder / name
        if path.is_file():
            texts.append(path.read_text(errors="replace"))
    for part in texts:
        for line in re.findall(r"^\s*\.model\s.*\bd_cosim\b.*$", part, re.IGNORECASE | re.MULTILINE):
            for program in re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"', line, re.IGNORECASE):
                if not (folder / program.lower()).is_file():
                    raise SpiceError(f"d_cosim would look for {program.lower()}, with the case "
                                     f"that ngspice gives it, and no such file is found from "
                                     f"{folder}")


def check_log(text, status, path, operating_point=False):
    lowered = text.lower()
    for failure in FAILURES:
        if failure in lowered:
            raise SpiceError(f"{path}: ngspice reports '{failure}'")
    error = ERROR_LINE.search(text)
    if error:
        line = text[error.start():].splitlines()[0].strip()
        raise SpiceError(f"{path}: ngspice reports '{line[:120]}'")
    if operating_point and OPERATING_POINT_FAILURE in lowered:
        raise SpiceError(f"{path}: the operating point fell back to a transient one")
    if status != 0:
        raise SpiceError(f"{path}: ngspice exited with {status}")
    return text


@dataclass
class Job:
    folder: Path
    deck: Path
    log: Path
    outputs: tuple
    operating_point: bool
    process: subprocess.Popen
    stream: object


def start(folder, name, text, outputs=(), operating_point=False):
    """Start ngspice on a deck in its own folder. Outputs are files that the deck must write."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    cosim_programs(text, folder)
    deck = folder / name
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = deck.with_suffix(".log")
    stream = open(log, "w")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        # a d_cosim run whose program is missing waits on standard input
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=stream,
                                   stderr=subprocess.STDOUT)
    except OSError as error:
        stream.close()
        raise SpiceError(f"ngspice cannot be started ({error})") from None
    return Job(folder, deck, log, tuple(outputs), operating_point, process, stream)


def finish(job):
    """Wait for a run and return its log, refusing a failed run or a missing output."""
    status = job.process.wait()
    job.stream.close()
    text = check_log(job.log.read_text(errors="replace"), status, job.log, job.operating_point)
    for output in job.outputs:
        path = job.folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SpiceError(f"{path}: not written by {job.deck.name}")
    return text


def stop(job):
    """End a run whose result is no longer wanted."""
    if job.process.poll() is None:
        job.process.kill()
    job.process.wait()
    job.stream.close()


def run(folder, name, text, outputs=(), operating_point=False):
    return finish(start(folder, name, text, outputs, operating_point))


def cpu_seconds(log):
    """Analysis time that `rusage all` prints, or nan for a deck that does not ask for it."""
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    return float(match.group(1)) if match else float("nan")
