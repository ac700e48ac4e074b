Offset over mismatch
====================

Written by ``tools/mc_summary.py`` on 2026-12-21, with the tree at commit 159c93e, from the runs of ``make mc`` of 2026-12-21: the offset bench at tt with 100 mismatch samples (signoff's fixed seeds), outside CI, netlist: extracted sampler, other blocks schematic. CI runs the offset row's own 20 samples.

- samples with a figure: 100 of 100
- worst offset: -1.233 mV, against a limit of 10 mV
- mean: 0.018 mV, standard deviation: 0.427 mV
- samples over the limit: 0
