Loop bench stop after an early pair swap
========================================

With the pair swap moved from cycle 20 to cycle 10 and the run cut to 27.5 cycles, the loop bench at tt stopped with "timestep too small" (step 2.5e-19 s, node ``vcm``) at 379.384 us, 4.4 us into the second HOLD after the swap's own cycle, after the first updates of the 0.5 V travel, which take OTA1 to about 1 V of swing (``signoff sim``, 2026-12-21, extracted sampler, the settings of ``timestep_collapse.rst``). The waveforms up to the stop were smooth, and the last time steps were the 200 ns maximum.

Cause: not proven. The place matches one of the stops that ``timestep_collapse.rst`` records with tighter truncation settings (2.9 us into the third HOLD after the swap, where OTA1 clips), whose cause is a Newton iterate that gives NaN in a PSP evaluation. The old deck, identical but for the swap cycle and the stop time, completed at the same corner.

Fix: the swap is in cycle 11 and the run ends at 891 us (the deck of commit fb4b481), and that deck completed at tt, slow_cold and fast_hot (``signoff sim``, 2026-12-21, 125,722 to 126,504 Newton iterations a run). This moves the trajectory rather than removing the cause, so a stop in a later run remains possible and is a failed run.
