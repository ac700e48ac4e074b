Time step collapse after the sample edge
========================================

With ``reltol=1e-3``, or with ``set xtrtol=7``, whole-loop transients of the first circuit stopped with "timestep too small" (step 2.5e-19 s) about 23 ns after a falling CLK edge, where SAMPLE starts. The node named in the message moved from run to run. The digital path alone (sequencer in d_cosim, buffers, level shifters, phase generator, capacitive loads) stopped the same way at tt, and so did a deck of the four level shifters and two of the decode gates driven by PWL sources, in 6 of 6 runs of 10 cycles with VDD moved by a few millivolts. The analog blocks and the XSPICE bridges were therefore not needed for it.

Cause: impact ionisation of series PMOS. The decode gates were NOR gates, whose stacked PMOS have their sources away from the bulk and their internal nodes barely driven. In a copy of the kit's model cards with the PMOS impact ionisation switched off (``swimpact = 0``) the small deck completed 6 of 6 runs, and so it did with the switch off for the NOR gates' PMOS alone. With the switch off for the NMOS instead it completed 2 of 6, and for the level shifters' PMOS at most 1 of 6. PSP has no voltage limiting, so a Newton step that overshoots makes that current grow quickly. ngspice's OSDI interface evaluates each device at the last iterate and has no predictor, so a time point retried after a failed Newton starts from the failed iterate, and one failure ends the run however small the step gets.

Fix: the phase generator uses inverters and nand gates only, so that no PMOS sits in a series stack with other gates, and the delay devices are stacks of 10 um NMOS. With nand decode gates the digital path with the sequencer completed 6 of 6 runs of 10 cycles at ``reltol=1e-3``. The level shifters now drive the decode from their latch nodes, which saves their output inverters.

Loose settings still stopped the same way in the analog blocks and in the nand stacks. With ``reltol=1e-3``, ``chgtol=1e-13`` and ``trtol`` 7, 3 of the 20 offset samples at tt stopped, two about 0.23 us into the first SAMPLE while S4a opens and one 17 ns after a sample edge while the level shifters flip into the decode. The supply-current bench, whose synthesised sequencer has PMOS stacks in its kit cells, stopped at a falling clock edge with ``reltol=1e-4`` and the default ``trtol`` of 7.

With the drawn sampler the settings chosen on the schematics (``reltol=1e-4``, ``chgtol=3e-12``, ``trtol`` 15, ``rshunt=1e13``, KLU) stopped again. The loop bench at tt stopped 15 ns after the falling CLK edge at 515.6 us, in the same place in each of three runs of the deck that signoff wrote (2026-12-21). With ``set ngdebug`` every stopped run that was looked at (three runs of that deck started with ``uic``, at VDD moved by a few millivolts) reported the whole solution as NaN, first at node ``vcm``, and the message said "cause unrecorded", which ngspice prints when no node failed its tolerance. The stops fell 15 ns after a falling edge, where the four level shifters flip, 111 ns after a rising edge, or, with tighter truncation settings, 2.9 us into the third HOLD after the loop bench's pair swap, where OTA1 clips.

Cause: a Newton iterate far from the answer gives NaN in a PSP evaluation, and ngspice does not recover from it. Read in the ngspice sources: the OSDI load evaluates every compiled model at the previous iterate, and the Newton loop starts a retried time point from the iterate that failed, so once the solution holds NaN every retry fails, however small the step. The kit's PSP cards do this without any bench: the operating point of three gates of the phase generator (an inverter with a floating input, a delay stage and an inverter) reports NaN, while the same gates with the input driven do not. A step that jumps into a fast edge, or the first Newton steps from an unrelated solution, is what throws the iterate that far.

Switching the PMOS impact ionisation off in a copy of the model cards, in any one of three groups of blocks, let the stopped deck through, as did every other small change to it (trapezoidal integration, ``trtol`` 7, junction areas left to the kit's formula): one stopped run cannot tell a cause from a perturbation. The settings were therefore compared by how often 24-cycle runs of the loop deck at tt, with the drawn sampler, stopped when VDD was moved by up to 3 mV (deck written by signoff on 2026-12-21, run directly in ngspice with one thread, up to 16 runs sharing 8 cores):

.. list-table::
   :header-rows: 1

   * - Settings (all with ``reltol=1e-4``)
     - Runs stopped
     - Newton iterations of a completed run
   * - gear, ``chgtol=3e-12``, ``trtol`` 15, KLU, ``rshunt=1e13``
     - 1 of 4
     - about 38,500
   * - the same without KLU
     - 2 of 8
     - about 39,000
   * - the same with ``cshunt=1e-15``
     - 1 of 6
     - about 38,500
   * - trapezoidal, ``chgtol=3e-12``, ``trtol`` 15
     - 1 of 10
     - about 33,300
   * - trapezoidal, ``chgtol=3e-12``, ``trtol`` 7
     - 1 of 4
     - about 35,800
   * - gear, ``chgtol=1e-13``, ``trtol`` 15
     - 2 of 8
     - about 60,900
   * - gear, ``chgtol=1e-13``, ``trtol`` 7
     - 2 of 8
     - about 70,600
   * - gear, ``chgtol=1e-13``, ``trtol`` 5
     - 1 of 8
     - about 77,800
   * - gear, ``chgtol=1e-13``, ``trtol`` 3
     - 0 of 8
     - about 84,200
   * - gear, default ``chgtol`` (1e-14), ``trtol`` 15
     - 0 of 8
     - about 83,600

The truncation test on small charges makes the difference: it allows an error of about ``trtol`` times the larger of ``chgtol`` and ``reltol`` times the charge, so at 3e-12 C it ignores every node of the level shifters and the phase generator, whose swing carries about 0.2 pC, and the step grows through a latch that is about to flip. A tighter ``chgtol`` or a tighter ``trtol`` each brought the stops down, at the same cost. With the default ``chgtol`` and ``trtol`` 15 the loop bench still stopped once in the first crossing runs (slow_bcs, ss at 3.0 V and 0 C with bcs passives, 22 ns after the falling CLK edge at 796.9 us, while the shifters flipped with steps of 1.2 to 1.5 ns), and completed at slow_hot, fast_hot_low and fast_wcs. With ``trtol`` 5 six runs of the 24-cycle deck at tt completed (about 104,600 iterations each, a quarter more than at ``trtol`` 15).

The whole-loop and supply decks therefore run gear integration with ``reltol=1e-4``, ngspice's default ``chgtol``, ``trtol`` 5 (``set xtrtol=5``, since d_cosim otherwise forces 1), ``rshunt=1e13`` and KLU. Runs without a stop show that the rate is lower, not that it is zero. Since then, on 2026-12-21, every whole-loop run at these settings completed: the 44 of the CI run (loop, offset, settling, self-test and start-up at three corners), the 100 offset runs of ``make mc`` and nine crossing runs of the loop and settling benches. A stop in any later run is a failed run, not a pass. The supply-current bench keeps its own settings (``trtol`` 1 with the synthesised sequencer) and stopped at node ``clk`` at the three slow crossings (``doc/crossings.rst``).

The cost is about two and a half times the Newton iterations of the settings chosen on the schematics, and about 0.7 times those of ngspice's defaults with d_cosim (``trtol`` 1). On the 50-cycle loop bench at tt with the drawn sampler (2026-12-21): ``trtol`` 15 with the default ``chgtol`` took 508 s of CPU on an otherwise idle machine (178,723 iterations, 37,952 accepted points), 540 s without KLU, and 474 s on the schematics; ngspice's defaults took 321,137 iterations and 78,892 points (1,031 s of CPU on a shared machine) and gave a held Vm 5 uV from the ``trtol`` 15 run. The settings first chosen on the schematics took 211 s on the schematic deck (shared machine), but stop as above. Three quarters of the accepted points lie within 1 us after a clock edge, and device evaluation is 83% of the time. The README's simulation time gives the figure of the chosen settings.
