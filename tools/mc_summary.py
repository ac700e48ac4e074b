#!/usr/bin/env python3
"""Worst value and spread of a mismatch run of the offset bench, from the folders that `signoff sim` leaves."""

import argparse
import datetime
import re
import subprocess
import statistics
import sys
from pathlib import Path

from readme_results import netlist_of

FIGURE = re.compile(r"^vm_mv\s*=\s*(\S+)\s*$")


def read_runs(folder):
    """(run name, Vm in mV or None) for every run folder of the offset bench."""
    runs = []
    for run in sorted(Path(folder, "spec", "offset").iterdir()):
        if not run.is_dir():
            continue
        value = None
        post = run / "post.log"
        if post.exists():
            for line in post.read_text().splitlines():
                match = FIGURE.match(line.strip())
                if match:
                    value = float(match.group(1))
        runs.append((run.name, value))
    if not runs:
        raise SystemExit(f"error: {folder}: no offset runs")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the --out folder of the mismatch run")
    parser.add_argument("--limit", type=float, default=10.0, help="the offset row's limit in mV")
    parser.add_argument("--rst", help="also write the summary as a reStructuredText page")
    args = parser.parse_args(argv)

    runs = read_runs(args.folder)
    values = [value for _, value in runs if value is not None]
    missing = [name for name, value in runs if value is None]
    print(f"runs: {len(runs)}, with a figure: {len(values)}, without: {len(missing)}")
    for name in missing:
        print(f"  no figure: {name}")
    if len(values) < 2:
        raise SystemExit("error: fewer than two figures")
    worst = max(values, key=abs)
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    print(f"worst offset: {worst:.4g} mV (limit {args.limit:g} mV)")
    print(f"mean: {mean:.4g} mV, standard deviation: {sigma:.4g} mV")
    over = sum(abs(value) > args.limit for value in values)
    print(f"over the limit: {over}")
    if args.rst:
        netlist = netlist_of(Path(args.folder), "offset.vm_abs_mv")
        write_page(args.rst, args.folder, runs, values, missing, worst, mean, sigma, over, args.limit, netlist)
    return 1 if missing else 0


def write_page(path, runs_folder, runs, values, missing, worst, mean, sigma, over, limit, netlist):
    ran = datetime.date.fromtimestamp(Path(runs_folder, "spec", "values.csv").stat().st_mtime).isoformat()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    lines = ["Offset over mismatch", "====================", "",
             f"Written by ``tools/mc_summary.py`` on {datetime.date.today().isoformat()}, with the tree at commit "
             f"{head or 'unknown'}, from the runs of ``make mc`` of {ran}: the offset bench at tt with {len(runs)} mismatch samples "
             f"(signoff's fixed seeds), outside CI, netlist: {netlist}. CI runs the offset row's own 20 samples.", "",
             f"- samples with a figure: {len(values)} of {len(runs)}",
             f"- worst offset: {worst:.3f} mV, against a limit of {limit:g} mV",
             f"- mean: {mean:.3f} mV, standard deviation: {sigma:.3f} mV",
             f"- samples over the limit: {over}"]
    if missing:
        lines += ["", "Runs without a figure (their logs say why): " + ", ".join(missing) + "."]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
