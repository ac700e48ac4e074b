import numpy as np
import pytest

from watcap import measure, spice
from watcap.spice import SpiceError

SEQUENCER_DECK = spice.ROOT / "benches" / "model" / "sequencer.sp"
PERIOD = 31.25e-6
REQUESTS = ("v(hold)", "v(sample)", "v(force_p)", "v(force_n)")


# the log of a run

@pytest.mark.parametrize("text, status", [
    ("x = 1\n", 1),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.09e-04\nsimulation(s) aborted\n", 0),
    ("Warning: timestep too small at 1e-4\n", 0),
    ("Error: unknown subckt: xsampler vdd 0 sampler\n", 0),
    ("Instance: a.xseq.acore   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.\n", 0),
    ("/tmp/projects/watcap/sequencer.vvp: Unable to open input file.\n", 0),
    ("  error: no such vector v(vout)\n", 0),
])
def test_failed_run_is_refused(tmp_path, text, status):
    with pytest.raises(SpiceError):
        spice.check_log(text, status, tmp_path / "run.log")


def test_operating_point_fallback_is_refused_where_asked():
    text = "Warning: source stepping failed\nx = 1\n"
    assert spice.check_log(text, 0, "run.log") == text
    with pytest.raises(SpiceError, match="operating point"):
        spice.check_log(text, 0, "run.log", operating_point=True)


def test_clean_run_passes_and_gives_its_cpu_time():
    text = "No. of Data Rows : 120\nTotal analysis time (seconds) = 12.5\n"
    assert spice.check_log(text, 0, "run.log") == text
    assert spice.cpu_seconds(text) == pytest.approx(12.5)
    assert np.isnan(spice.cpu_seconds("No. of Data Rows : 120\n"))


def test_template_refuses_a_key_without_value(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("title\n.include @HEADER@\n.tran @STOP@\n")
    assert ".include h.spice" in spice.fill(template, {"HEADER": "h.spice", "STOP": 1})
    with pytest.raises(SpiceError, match="STOP"):
        spice.fill(template, {"HEADER": "h.spice"})


# real runs

DIVIDER = """divider
R1 a b 1k
R2 b 0 1k
V1 a 0 2
.control
op
wrdata {output} v(b)
.endc
.end
"""


def test_run_writes_its_output(tmp_path):
    spice.run(tmp_path, "divider.sp", DIVIDER.format(output="divider.dat"), outputs=["divider.dat"])
    values = (tmp_path / "divider.dat").read_text().split()
    assert float(values[-1]) == pytest.approx(1.0)


def test_missing_output_is_refused(tmp_path):
    (tmp_path / "divider.dat").write_text("left from an earlier run\n")
    with pytest.raises(SpiceError, match="not written"):
        spice.run(tmp_path, "divider.sp", DIVIDER.format(output="other.dat"),
                  outputs=["divider.dat"])


def test_deck_that_fails_is_refused(tmp_path):
    deck = DIVIDER.format(output="divider.dat").replace("R2 b 0 1k", "X2 b 0 missing_cell")
    with pytest.raises(SpiceError):
        spice.run(tmp_path, "divider.sp", deck, outputs=["divider.dat"])


# the sequencer in d_cosim from a folder whose name has capitals

def request_edges(folder):
    wave = measure.read_waveform(folder / "sequencer.dat", ("time", "v(clk)") + REQUESTS)
    rising = {}
    for name in REQUESTS:
        high = wave[name] > 0.6
        rising[name] = int(np.count_nonzero(high[1:] & ~high[:-1]))
    return rising


def run_sequencer(folder, cycles=4):
    text = spice.fill(SEQUENCER_DECK, {"STOP": f"{cycles * PERIOD:.6g}"})
    spice.run(folder, "sequencer.sp", text, outputs=["sequencer.dat"])


def test_sequencer_runs_from_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "Projects" / "Watcap" / "Run"
    spice.sequencer_include(folder)
    run_sequencer(folder)
    rising = request_edges(folder)
    # reset is released in the first SAMPLE, so three SAMPLEs follow and HOLD returns after each
    assert rising["v(sample)"] == 3
    assert rising["v(hold)"] == 3
    assert rising["v(force_p)"] == rising["v(force_n)"] == 0


def test_absolute_program_path_with_capitals_is_refused(tmp_path):
    folder = tmp_path / "Projects" / "Watcap" / "Run"
    folder.mkdir(parents=True)
    program = folder / "Sequencer.vvp"
    program.symlink_to(spice.SEQUENCER_PROGRAM.resolve())
    text = spice.SEQUENCER.read_text().replace(spice.SEQUENCER_ARGS, f'sim_args=["{program}"]')
    (folder / "sequencer_cosim.spice").write_text(text)
    with pytest.raises(SpiceError, match="case that ngspice gives it"):
        run_sequencer(folder)
    assert not (folder / "sequencer.log").exists()


def test_programs_found_from_the_run_folder_pass(tmp_path):
    folder = tmp_path / "Run"
    spice.sequencer_include(folder)
    spice.cosim_programs(".include sequencer_cosim.spice\n", folder)
    model = '.model core d_cosim simulation="ivlng" sim_args=["./sequencer.vvp"]\n'
    spice.cosim_programs(model, folder)
    (folder / "Sequencer.vvp").symlink_to(spice.SEQUENCER_PROGRAM.resolve())
    with pytest.raises(SpiceError, match="run/sequencer.vvp|./sequencer.vvp"):
        spice.cosim_programs(model.replace("./sequencer.vvp", f"{folder}/Sequencer.vvp"), folder)


def test_missing_program_is_refused(tmp_path):
    with pytest.raises(SpiceError, match="make rtl"):
        spice.sequencer_include(tmp_path, program=tmp_path / "sequencer.vvp")
