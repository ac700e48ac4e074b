Force decode named like its own input
=====================================

A first cut of the ramp phase generator named the FORCE_P decode's output ``forcepb``. SPICE folds case, so that node was the ``FORCEPB`` port, the FORCE_P level shifter's OUTB, and the decode gate drove the shifter. It showed only because a probe of ``xpg.forcepb`` found no such vector in a development run at tt (2026-12-21). The same slip was made once before (see "Phase generator node shorted to its own input").

Fix: the decode outputs are ``decode_p`` and ``decode_n``, and ``tests/test_circuits.py`` fails on any node of a subcircuit that equals one of its ports only when case is ignored.
