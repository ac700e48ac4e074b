Time step collapse after the sample edge
========================================

With ``reltol=1e-3``, or with ``set xtrtol=7``, whole-loop transients of the first circuit stopped with "timestep too small" (step 2.5e-19 s) about 23 ns after a falling CLK edge, where SAMPLE starts. The node named in the message moved from run to run. The digital path alone (sequencer in d_cosim, buffers, level shifters, phase generator, capacitive loads) stopped the same way at tt, and so did a deck of the four level shifters and two of the decode gates driven by PWL sources, in 6 of 6 runs of 10 cycles with VDD moved by a few millivolts. The analog blocks and the XSPICE bridges were therefore not needed for it.

Cause: impact ionisation of series PMOS. The decode gates were NOR gates, whose stacked PMOS have their sources away from the bulk and their internal nodes barely driven. In a copy of the kit's model cards with the PMOS impact ionisation switched off (``swimpact = 0``) the small deck completed 6 of 6 runs, and so it did with the switch off for the NOR gates' PMOS alone. With the switch off for the NMOS instead it completed 2 of 6, and for the level shifters' PMOS at most 1 of 6. PSP has no voltage limiting, so a Newton step that overshoots makes that current grow quickly. ngspice's OSDI interface evaluates each device at the last iterate and has no predictor, so a time point retried after a failed Newton starts from the failed iterate, and one failure ends the run however small the step gets.

Fix: the phase generator uses inverters and nand gates only, so that no PMOS sits in a series stack with other gates, and the delay devices are stacks of 10 um NMOS. With nand decode gates the digital path with the sequencer completed 6 of 6 runs of 10 cycles at ``reltol=1e-3``. The level shifters now drive the decode from their latch nodes, which saves their output inverters.

Loose settings still stopped the same way in the analog blocks and in the nand stacks. With ``reltol=1e-3``, ``chgtol=1e-13`` and ``trtol`` 7, 3 of the 20 offset samples at tt stopped, two about 0.23 us into the first SAMPLE while S4a opens and one 17 ns after a sample edge while the level shifters flip into the decode. The supply-current bench, whose synthesised sequencer has PMOS stacks in its kit cells, stopped at a falling clock edge with ``reltol=1e-4`` and the default ``trtol`` of 7.

A tight Newton tolerance keeps the runs clear of the stop, while the truncation tolerances set the number of time points. In a sign-off run at the three corners with ``reltol=1e-4``, ``chgtol=1e-11`` and ``trtol`` 15, the loop bench completed, but 5 of the 6 self-test runs, 2 of the 20 offset samples, 1 of the 9 settling runs and 1 of the 6 start-up runs stopped, most of them in the truncation test ("cause unrecorded"). With ``chgtol=1e-12`` those ten runs completed and the loop bench stopped at tt, 264 ns into its second SAMPLE. A shunt of 1e13 Ohm from every node to ground (``rshunt``) let that run and the first self-test failure through at either tolerance.

The whole-loop and supply decks therefore run ``reltol=1e-4``, ``chgtol=3e-12``, ``trtol`` 15 (``set xtrtol=15``, since d_cosim otherwise forces 1), ``rshunt=1e13``, KLU and a 200 ns step limit. Against ngspice's defaults at ``reltol=1e-4`` they move the held Vm of the loop bench by 7 uV at tt. The supply-current bench keeps ``trtol=1``.
