Time step collapse after the sample edge
========================================

With ``reltol=1e-3``, or with ``set xtrtol=7``, whole-loop transients of the first circuit stopped with "timestep too small" (step 2.5e-19 s) about 23 ns after a falling CLK edge, where SAMPLE starts. The node named in the message moved from run to run. The digital path alone (sequencer in d_cosim, buffers, level shifters, phase generator, capacitive loads) showed the same stop at tt in 6 of 6 runs of 10 cycles with VDD moved by a few millivolts, so the analog blocks were not needed for it. PWL sources in place of the sequencer and its bridges stopped it too.

Cause: impact ionisation of series PMOS. The decode gates were NOR gates, whose stacked PMOS have their sources away from the bulk and their internal nodes barely driven. With the kit's PSP models compiled for OSDI the run completed in 6 of 6 cases when only the PMOS impact ionisation was switched off in a copy of the model cards (``swimpact = 0``), and in 0 of 6 when it was switched off in the NMOS or in the level shifters instead. PSP has no voltage limiting, so a Newton step that overshoots makes that current grow quickly, and ngspice retries a failed time point from the failed iterate for OSDI devices, so one failure ends the run however small the step gets.

Fix: the phase generator uses inverters and nand gates only, so that no PMOS sits in a series stack with other gates, and the delay devices are stacks of 10 um NMOS. The digital path then completed 6 of 6 runs at ``reltol=1e-3``. The level shifters now drive the decode from their latch nodes, which saves their output inverters.

The same mechanism is still reached elsewhere with loose settings. ``chgtol=1e-12`` or ``set xtrtol=15`` stopped a loop run inside the first SAMPLE, where OTA1 slews, and the supply-current bench, whose synthesised sequencer has PMOS stacks in every kit cell, stopped at a falling clock edge with the default ``trtol`` of 7 and ran through with ``trtol=1``. The benches therefore use ``reltol=1e-3 chgtol=1e-13``, ``trtol`` 7 and a 200 ns step limit, and the loop benches start near balance, so that OTA1 does not slew.
