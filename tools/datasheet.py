#!/usr/bin/env python3
"""Write the datasheet's generated parts from one sign-off run and the model's records.

Replaces the text between each pair of marker lines of doc/datasheet.rst (electrical
characteristics, reference load, self-test window) and draws the plots in doc/plots/.
Reads the run's report.json, spec/values.csv and the records that its benches wrote,
and the CSV files that `make model-records` writes. Nothing in the tables is typed by hand.
"""

import argparse
import csv
import datetime
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from readme_results import limit_text, netlist_of, pending_rows, rows_of, spec_items, values_of  # noqa: E402
from watcap import measure, tester  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
SOURCE_OHMS = 1e3
NOISE_TERMS = ("ota1_cds", "ota2_offset", "ota2_s4b", "ota2_electrodes", "ota2_read", "sr_residue",
               "ktc_c4", "ktc_electrodes", "references", "unassigned")
DIP_BAND = 0.01
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}

# where each bench's figure comes from, beside the netlist that it simulated
SOURCES = {
    "model": "model against transistors",
    "coefficient": "block runs of the model",
    "tester": "loop model (Icarus) with the noise estimate's read and loop noise",
    "noise": "estimate from .noise of the blocks",
    "sequencer_tb": "logic simulation (Icarus)",
    "sequencer_reset": "logic simulation (Icarus)",
    "sequencer_flow": "OpenROAD flow, slow and fast Liberty",
}


def marker(name):
    return f".. generated: {name}, by tools/datasheet.py, do not edit", f".. end of {name}"


def replace_block(text, name, lines):
    begin, end = marker(name)
    found = text.splitlines()
    if begin not in found or end not in found:
        raise SystemExit(f"error: the datasheet lacks the markers of {name}")
    start, stop = found.index(begin), found.index(end)
    return "\n".join(found[:start + 1] + [""] + lines + [""] + found[stop:]) + "\n"


def rst_table(header, rows):
    """A list table, which takes long cells without column arithmetic."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def worst_of(item):
    """Worst figure and where it was found, from the text of a spec item."""
    text = item.get("text", "")
    match = re.match(r"([-+0-9.eE]+) ?([^ (]*) \([^)]*\) at ([^;]+)", text)
    if not match:
        return text.split("; see ")[0], ""
    return f"{float(match.group(1)):.4g} {match.group(2)}".strip(), match.group(3)


def typical(values):
    found = [value for where, value in values.items() if where.split()[0].split("/")[0] == "tt"]
    if not found:
        return ""
    numbers = [float(value) for value in found]
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{min(numbers):.4g} to {max(numbers):.4g}"


def source_of(run, figure):
    bench = figure.split(".")[0]
    netlist = netlist_of(run, figure)
    if bench in SOURCES:
        return SOURCES[bench] + (f", {netlist}" if netlist not in ("no netlist", "no transistors") else "")
    return "transistors, " + netlist


def characteristics(run, config, label):
    report = json.loads((run / "report.json").read_text())
    if not report.get("checks", {}).get("spec", {}).get("items"):
        raise SystemExit(f"error: {run}/report.json has no spec items")
    values = values_of(run / "spec" / "values.csv")
    rows = rows_of(config)
    still_open = pending_rows()
    table = []
    for item in spec_items(report):
        row = rows.get(item["name"], {})
        worst, where = worst_of(item)
        status = "met" if item["status"] == "pass" else "not met"
        if item["status"] != "pass" and item["name"] in still_open:
            status += ", pending"
        if row.get("stretch"):
            status += " (stretch)"
        table.append([f"``{item['name']}``", row.get("about", ""), limit_text(row),
                      typical(values.get(item["name"], {})), worst, where,
                      source_of(run, row.get("figure", "")), status])
    date = datetime.date.fromtimestamp((run / "report.json").stat().st_mtime).isoformat()
    intro = [f"From {label} (report written {date}), verdict {report['verdict']}. The typical value is "
             "the one at tt (a range where the row is swept), the worst is the sign-off's worst over "
             "tt, slow_cold and fast_hot with the corner where it was found."]
    return intro + [""] + rst_table(
        ["Row", "Parameter", "Limit", "Typical", "Worst", "At", "Source", "Status"], table)


# records of the run

def held_record(folder, name, columns):
    wave = measure.load(folder, name, columns)
    reads, held = measure.held_values(wave["time"], wave["v(clk)"], measure.vm_of(wave))
    return wave, reads, held


def settling_plot(run, model, out, plt):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    columns = measure.WAVE_COLUMNS + ("v(xin)",)
    for corner in CORNERS:
        folder = run / "spec" / "settling" / f"{corner}_cscale_1.0"
        wave, reads, held = held_record(folder, "settling.dat", columns)
        step = measure.step_time(wave["time"], wave["v(xin)"])
        after = reads > step
        cycles = np.arange(int(after.sum()))
        axis.plot(cycles, 1e3 * held[after], "o", ms=3, color=COLOURS[corner],
                  label=f"{corner}, transistors")
        # the model's cycle 1 is the HOLD in which x steps
        steps = np.genfromtxt(model / f"step_{corner}.csv", delimiter=",", names=True)
        if steps.size < 2 or not np.any(steps["x"] != steps["x"][0]):
            raise SystemExit(f"error: {model}/step_{corner}.csv holds no step")
        axis.plot(steps["cycle"] - 1, 1e3 * steps["vm_v"], "-", lw=1, color=COLOURS[corner],
                  label=f"{corner}, model")
    axis.axhspan(247.5, 252.5, color="0.9", zorder=0)
    axis.set_xlim(0, 30)
    axis.set_xlabel("cycles after the step of x from 0 to 0.25 (0: the HOLD of the step)")
    axis.set_ylabel("held Vm (mV)")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "settling.png", dpi=90)


def selftest_plot(run, out, plt):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    columns = measure.WAVE_COLUMNS + ("v(test)",)
    for pol, colour in ((1, "tab:red"), (0, "tab:blue")):
        folder = run / "spec" / "selftest" / f"tt_pol_{pol}"
        wave, reads, held = held_record(folder, "selftest.dat", columns)
        turn_on = measure.step_time(wave["time"], wave["v(test)"])
        clock = measure.Clock.from_record(wave["time"], wave["v(clk)"])
        starts, frames = measure.frame_reads(clock, reads, held, turn_on)
        axis.plot(1e3 * reads, 1e3 * held, ".", ms=2, color=colour, alpha=0.5)
        axis.plot(1e3 * (starts[:frames.size] + (measure.FRAME_PERIODS - 0.5) * measure.PERIOD),
                  1e3 * frames, "o", color=colour, label=f"POL = {pol}, read before each SAMPLE")
        axis.axvline(1e3 * turn_on, color="0.5", lw=0.8)
        predicted = measure.predict_selftest_shift(3.3, pol)
        axis.axhline(1e3 * (frames[0] + predicted), color=colour, ls="--", lw=1,
                     label=f"POL = {pol}, predicted shift {1e3 * predicted:+.1f} mV")
    axis.set_xlabel("time (ms); TEST rises at the grey line")
    axis.set_ylabel("held Vm (mV), tt")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "selftest.png", dpi=90)


def transfer_plot(model, out, plt):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    for corner in CORNERS:
        data = np.genfromtxt(model / f"transfer_{corner}.csv", delimiter=",", names=True)
        if data.size < 2:
            raise SystemExit(f"error: {model}/transfer_{corner}.csv holds no transfer")
        if corner == "tt":
            top.plot(data["x"], 1e3 * data["vm_v"], "o-", ms=2, lw=1, color=COLOURS[corner])
        bottom.plot(data["x"], 1e6 * data["error_v"], "o-", ms=2, lw=1, color=COLOURS[corner],
                    label=corner)
    top.set_ylabel("settled Vm at tt (mV)")
    top.grid(alpha=0.3)
    bottom.set_ylabel("Vm - x Vo (uV)")
    bottom.set_xlabel("x = (C1 - C2) / (C1 + C2)")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=90)


def noise_plot(run, out, plt):
    log = run / "spec" / "noise" / "tt" / "command.log"
    figures = measure.read_figures(log)
    missing = [name for name in NOISE_TERMS + ("vn_uv_rthz",) if name not in figures]
    if missing:
        raise SystemExit(f"error: {log} lacks {', '.join(missing)}")
    names = sorted(NOISE_TERMS, key=figures.get)
    figure, axis = plt.subplots(figsize=(6.4, 0.3 * len(names) + 1.2))
    axis.barh(names + ["total"], [figures[name] for name in names] + [figures["vn_uv_rthz"]],
              color=["tab:blue"] * len(names) + ["tab:red"])
    axis.set_xlabel("output noise density at 10 Hz (uV/rtHz), tt, estimate")
    axis.grid(alpha=0.3, axis="x")
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=90)


# reference load and self-test window

def reference_load(run):
    """What VCM's source gives in test mode: the charge of each frame through the bench's
    1 kOhm, VCM's lowest point, and how long it stays more than 10 mV down."""
    rows = []
    for corner in CORNERS:
        for pol in (0, 1):
            folder = run / "spec" / "selftest" / f"{corner}_pol_{pol}"
            wave = measure.load(folder, "selftest.dat", measure.WAVE_COLUMNS + ("v(test)",))
            time, vcm = wave["time"], wave["v(vcm)"]
            turn_on = measure.step_time(time, wave["v(test)"])
            level = float(np.median(vcm[time < turn_on]))
            clock = measure.Clock.from_record(time, wave["v(clk)"])
            starts = clock.rising[clock.rising > turn_on][::measure.FRAME_PERIODS]
            whole = starts[starts + measure.FRAME_PERIODS * measure.PERIOD <= time[-1]]
            if whole.size == 0:
                raise SystemExit(f"error: no whole test frame in {folder}")
            frame = (time >= whole[-1]) & (time <= whole[-1] + measure.FRAME_PERIODS * measure.PERIOD)
            drawn = (level - vcm[frame]) / SOURCE_OHMS
            charge = float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(time[frame])))
            low = (level - vcm[frame]) > DIP_BAND
            below = float(np.sum(np.diff(time[frame])[low[:-1]]))
            rows.append([corner, str(pol), f"{level:.3f}", f"{float(np.min(vcm[frame])):.3f}",
                         f"{1e12 * charge:.1f}", f"{1e6 * below:.2f}"])
    return ["VCM as the selftest bench records it behind a 1 kOhm source, over the last whole test "
            "frame of each run: the charge that the frame draws, VCM's lowest point, and the time "
            f"for which VCM is more than {1e3 * DIP_BAND:.0f} mV below its level before TEST.", ""] + rst_table(
        ["Corner", "POL", "VCM before TEST (V)", "Lowest (V)", "Charge a frame (pC)", "Time down (us)"], rows)


def selftest_window(limits_row):
    window = limits_row.get("max", 15)
    rows = []
    for vdd in (3.0, 3.3, 3.6):
        for pol in (0, 1):
            shift = 1e3 * measure.predict_selftest_shift(vdd, pol)
            low, high = sorted((shift * (1 - window / 100), shift * (1 + window / 100)))
            rows.append([f"{vdd:.1f}", str(pol), f"{shift:+.2f}", f"{low:+.2f} to {high:+.2f}"])
    return [f"Computed from the sensor model by ``watcap.measure.predict_selftest_shift`` for the nominal "
            f"frame, with the pass window of ±{window:g}% of the ``selftest`` row.", ""] + rst_table(
        ["VDD (V)", "POL", "Predicted shift (mV)", "Pass window (mV)"], rows)


def tester_procedure(run, label):
    """The tester's steps from the procedure's constants, and the spread that the run's
    tester bench found on nominal parts."""
    log = run / "spec" / "tester" / "tt" / "command.log"
    figures = measure.read_figures(log)
    names = ("sigma_pct", "outside_pct", "fit_sigma_pct", "fit_outside_pct", "lowest_a_error_pct",
             "parts", "read_noise_uv", "update_noise_uv")
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"error: {log} lacks {', '.join(missing)}")
    rest, reads, wait = tester.REST_PERIODS, tester.READS, tester.WAIT_FRAMES
    last = wait + reads - 1
    period_us = 1e6 * measure.PERIOD
    frame_us = measure.FRAME_PERIODS * period_us
    lead_us = 1e6 * measure.READ_LEAD
    total_ms = 1e3 * tester.procedure_periods() * measure.PERIOD
    residue = 100 * (1 - tester.A_NOMINAL) ** wait
    steps = [
        f"1. Run the part with TEST low for at least {rest} clock periods "
        f"({1e-3 * rest * period_us:.0f} ms) after reset or after the last test frame.",
        f"2. Read Vm (VOUT - VCM) in the HOLD of each of {reads} consecutive periods, "
        f"{lead_us:g} us before CLK falls, and take their mean as the value at rest.",
        "3. Raise TEST with POL low during a HOLD. The first test frame (frame 0) starts at the "
        f"next rising CLK edge, and each frame lasts {measure.FRAME_PERIODS} periods "
        f"({frame_us:g} us).",
        f"4. Wait {wait} frames ({1e-3 * wait * frame_us:g} ms). Read Vm in the last HOLD of "
        f"frames {wait} to {last}, {measure.FRAME_PERIODS - 0.5:g} periods after each frame "
        f"starts and {lead_us:g} us before CLK falls, and take the mean of the {reads} reads. "
        "The shift is this mean less the value at rest.",
        f"5. Lower TEST during frame {last}. The frame finishes, and normal operation resumes at "
        "the rising CLK edge that ends it.",
        "6. Repeat steps 1 to 5 with POL high.",
        "7. Measure VDD, and pass the part if each shift lies within the window for that VDD "
        "(interpolate between the rows, since the shift scales with VDD squared).",
    ]
    text = [
        f"The procedure takes {tester.procedure_periods()} clock periods ({total_ms:g} ms) for "
        f"both polarities. Frame j carries j updates of the test mode, so the read of frame "
        f"{wait} still lacks (1 - a)^{wait} of the shift, about {residue:.1f}% at a = "
        f"{tester.A_NOMINAL:g}, and the mean of frames {wait} to {last} lacks "
        f"{abs(figures['lowest_a_error_pct']):.1f}% at the lowest loop coefficient "
        f"({tester.A_LOWEST:g}). The mean of {reads} reads halves OTA2's white noise, which each "
        "read of VOUT carries, but takes less off the loop's own noise, because the held value "
        "carries an update's error into the following ones.",
        "",
        f"The tester bench runs the procedure on {figures['parts']:.0f} nominal parts with the loop "
        f"model in Icarus, each read with {figures['read_noise_uv']:.1f} uV rms of read noise and "
        f"each update with {figures['update_noise_uv']:.1f} uV rms of loop noise (fixed seeds). "
        "These are the noise estimate's figures at tt (``read_noise_uv`` and "
        "``update_noise_uv`` of the noise bench), which ``watcap/tester.py`` names with the run "
        f"they came from. In {label}, the shift's sigma was {figures['sigma_pct']:.2f}% of the "
        f"shift and {figures['outside_pct']:.1f}% of the parts fell outside the window. A fit of "
        "Vinf + d·r^j with r free to one read in each of frames 3 to 6, on the same records, "
        f"gave a sigma of {figures['fit_sigma_pct']:.1f}% and failed "
        f"{figures['fit_outside_pct']:.1f}% of the parts. Only the benches, whose transients carry "
        "no noise, read the shift by extrapolating the loop's convergence.",
    ]
    return steps + [""] + text


def plot_sources(run, model, label):
    """Which runs the plots come from: the model's record page names its own commit."""
    page = Path("doc/model.rst").read_text()
    match = re.search(r"The runs are of ([0-9-]+), at commit ([^.]+)\.", page)
    if not match:
        raise SystemExit("error: doc/model.rst names no run")
    return [f"The transistor records and the noise terms below are from {label}. The model's "
            f"records are those of ``make model-records`` of {match.group(1)} at commit "
            f"{match.group(2)} (``{model}``)."]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/watcap", help="the sign-off run's folder")
    parser.add_argument("--model", default="build/model", help="the model's records")
    parser.add_argument("--config", default="signoff/watcap.toml")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--label", required=True, help="which run this was")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, model, out = Path(args.run), Path(args.model), Path(args.plots)
    out.mkdir(parents=True, exist_ok=True)
    rows = rows_of(args.config)

    text = Path(args.datasheet).read_text()
    text = replace_block(text, "characteristics", characteristics(run, args.config, args.label))
    text = replace_block(text, "reference load", reference_load(run))
    text = replace_block(text, "tester procedure", tester_procedure(run, args.label))
    text = replace_block(text, "self-test window", selftest_window(rows.get("selftest", {})))
    text = replace_block(text, "plot sources", plot_sources(run, model, args.label))
    Path(args.datasheet).write_text(text)

    settling_plot(run, model, out, plt)
    selftest_plot(run, out, plt)
    transfer_plot(model, out, plt)
    noise_plot(run, out, plt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
