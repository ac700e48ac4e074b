Loop bench past the run limit with the extracted sampler
========================================================

``signoff sim signoff/watcap.toml loop --corner tt`` with the drawn sampler (2026-12-21) stopped at sign-off's 30-minute limit for one run, so the ``function_tt``, ``function`` and ``gain`` rows were not measured. The deck that sign-off wrote was then run directly in ngspice, once with the extracted sampler and once with the previous sampler schematic, side by side on the same machine.

| Sampler | Held Vm error | Gain | Analysis time | Accepted points | Matrix factor time |
|---|---|---|---|---|---|
| extracted | 0.0997 mV | 0.999786 | 1,869 s | 105,432 | 306 s |
| schematic with estimated wire loads | 0.0985 mV | 0.999786 | 1,502 s | 105,641 | 148 s |

Both runs took the same number of time points, so the extracted coupling capacitances cost time per point through a denser matrix, not extra points. No layout change was tried against it. Until one is, the loop bench needs a longer limit for one run (``minutes``) in the sign-off configuration, which is still open.
