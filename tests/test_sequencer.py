import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tools" / "icarus_bench.sh"


def run_bench(tmp_path, figure, top, sources):
    work = tmp_path / "run"
    work.mkdir(exist_ok=True)
    return subprocess.run(["sh", str(BENCH), figure, top, *map(str, sources)], cwd=ROOT,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(work)},
                          capture_output=True, text=True)


def module(tmp_path, name, body):
    path = tmp_path / f"{name}.sv"
    path.write_text(f"`timescale 1ns/1ps\nmodule {name};\n    initial begin\n{body}\n    end\nendmodule\n")
    return path


def figure(output, name):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return int(lines[0].split("=")[1])


# the bench script

def test_bench_script_passes_figure(tmp_path):
    source = module(tmp_path, "counts", '        $display("failures = 3");\n        $finish;')
    result = run_bench(tmp_path, "failures", "counts", [source])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "failures") == 3


@pytest.mark.parametrize("name, body, why", [
    ("broken", "        this is not verilog;", "iverilog failed"),
    ("silent", '        $display("done");\n        $finish;', "printed no 'failures = N'"),
    ("garbled", '        $display("failures = many");\n        $finish;', "printed no 'failures = N'"),
    ("fatal", '        $display("failures = 0");\n        $fatal(1);', "vvp stopped"),
])
def test_bench_script_fails(tmp_path, name, body, why):
    result = run_bench(tmp_path, "failures", name, [module(tmp_path, name, body)])
    assert result.returncode != 0
    assert why in result.stderr


def test_bench_script_fails_on_missing_source(tmp_path):
    result = run_bench(tmp_path, "failures", "sequencer_tb", [tmp_path / "none.sv"])
    assert result.returncode != 0


# the testbench and the reset test on the product and on planted copies

def copy_with_patch(tmp_path, patch):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    for name in ("sequencer.sv", "loop_model.sv", "sequencer_tb.sv", "sequencer_reset_tb.sv"):
        shutil.copy(ROOT / "rtl" / name, copy / "rtl" / name)
    if patch:
        subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=copy, check=True, capture_output=True)
    return copy / "rtl"


def run_testbench(tmp_path, rtl):
    result = run_bench(tmp_path, "failures", "sequencer_tb",
                       [rtl / "sequencer_tb.sv", rtl / "sequencer.sv", rtl / "loop_model.sv"])
    assert result.returncode == 0, result.stderr
    return figure(result.stdout, "failures")


def test_testbench_passes_the_product(tmp_path):
    assert run_testbench(tmp_path, copy_with_patch(tmp_path, None)) == 0


def test_testbench_catches_the_planted_fault(tmp_path):
    assert run_testbench(tmp_path, copy_with_patch(tmp_path, "tests/faults/pol_mid_frame.patch")) > 0


def test_reset_test_counts_an_unreset_register(tmp_path):
    rtl = copy_with_patch(tmp_path, None)
    text = (rtl / "sequencer.sv").read_text()
    reset = ("    always_ff @(posedge clk or negedge reset_n) begin\n"
             "        if (!reset_n)\n"
             "            rise_q <= HOLD;\n"
             "        else\n"
             "            rise_q <= rise_code ^ fall_q;\n"
             "    end\n")
    assert reset in text
    (rtl / "sequencer.sv").write_text(text.replace(reset, "    always_ff @(posedge clk)\n"
                                                          "        rise_q <= rise_code ^ fall_q;\n"))
    result = run_bench(tmp_path, "unknown_outputs", "sequencer_reset_tb",
                       [rtl / "sequencer_reset_tb.sv", rtl / "sequencer.sv"])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0


# the flow script's readers

def flow_script():
    spec = importlib.util.spec_from_file_location("sequencer_flow", ROOT / "tools" / "sequencer_flow.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def test_flow_reads_metrics(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__hold__ws": 0.138, "finish__timing__setup__ws": -2.5}')
    script = flow_script()
    assert script.metric(path, "finish__timing__hold__ws") == 0.138
    assert script.metric(path, "finish__timing__setup__ws") == -2.5


@pytest.mark.parametrize("text", ["", "{", '{"other": 1}', '{"finish__timing__hold__ws": "N/A"}',
                                  '{"finish__timing__hold__ws": null}', '{"finish__timing__hold__ws": NaN}'])
def test_flow_refuses_garbled_metrics(tmp_path, text):
    path = tmp_path / "6_report.json"
    path.write_text(text)
    with pytest.raises(SystemExit):
        flow_script().metric(path, "finish__timing__hold__ws")


def test_flow_refuses_missing_metrics(tmp_path):
    with pytest.raises(SystemExit):
        flow_script().metric(tmp_path / "none.json", "finish__timing__hold__ws")


def test_flow_reads_report(tmp_path):
    path = tmp_path / "6_finish.rpt"
    path.write_text("finish report_worst_slack\n-----\nworst slack max -0.42\n\n")
    assert flow_script().worst_setup_from_report(path) == -0.42


@pytest.mark.parametrize("text", ["", "worst slack max\n", "worst slack max 1.0\nworst slack max 2.0\n",
                                  "worst slack max nan\n"])
def test_flow_refuses_garbled_report(tmp_path, text):
    path = tmp_path / "6_finish.rpt"
    path.write_text(text)
    with pytest.raises(SystemExit):
        flow_script().worst_setup_from_report(path)
