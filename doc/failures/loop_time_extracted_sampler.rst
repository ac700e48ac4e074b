Loop bench past the run limit with the extracted sampler
========================================================

``signoff sim signoff/watcap.toml loop --corner tt`` with the drawn sampler (2026-12-21) stopped twice at sign-off's 30-minute limit for one run, so the ``function_tt``, ``function`` and ``gain`` rows were not measured. The deck that sign-off wrote was then run directly in ngspice. Runs 1 and 2 below shared the machine with each other, and run 3 with the second sign-off attempt.

| Run | Sampler | Held Vm error | Gain | Analysis time | Accepted points | Matrix factor time |
|---|---|---|---|---|---|---|
| 1 | extracted, floating dummy gates | 0.0997 mV | 0.999786 | 1,869 s | 105,432 | 306 s |
| 2 | schematic with estimated wire loads | 0.0985 mV | 0.999786 | 1,502 s | 105,641 | 148 s |
| 3 | extracted, dummy gates tied | 0.0997 mV | 0.999786 | 2,005 s | 105,433 | 223 s |

Every run took the same number of time points, so the extracted coupling capacitances cost time per point through a denser matrix, not extra points. The floating dummy gates of run 1 added about half of the extra factor time, and tying them to their rows' supplies or bias nets removed 155 of the 280 extracted capacitors. No other layout change was tried against the run time. The whole-loop benches (loop, settling, selftest, startup) were then given a limit of 60 minutes a run (``minutes`` in ``signoff/watcap.toml``); since the benches were shortened to stop at their answer (``loop_bench_residue.rst``) only the start-up bench keeps it. With the settings of ``timestep_collapse.rst`` the loop bench at tt took 508 s of CPU with the drawn sampler and 474 s on the schematics on an idle machine.
