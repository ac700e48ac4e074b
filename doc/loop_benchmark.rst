Loop benchmark
==============

The whole-loop benches set the cost of the sign-off, and the digital path sets most of theirs. The benchmark is the loop bench's circuit at tt, with the sampler extracted from its layout, run for six clock cycles: ``benches/loop_benchmark.sp`` is ``benches/loop.sp`` stopped after 187.5 us, and ``signoff/benchmark/benchmark.toml`` adds it to the sign-off configuration, so that signoff writes the deck and extracts the sampler as it does for the loop bench. ``make loop-benchmark`` runs it at tt outside CI and prints ngspice's own CPU time, Newton iterations and accepted time points. CPU time depends on the load of the machine, so designs and settings are compared by decks run back to back, and by iterations and points, which repeat exactly.

Results
-------

The two decks below were written by signoff for the loop bench at tt and stopped after six cycles, then run back to back on an 8-core machine with no other simulation running, one ngspice thread each, three runs of each in turn after one run of each that was not counted (2026-12-21). Both use the loop bench's settings (gear, ``reltol=1e-4``, ngspice's default ``chgtol``, ``trtol`` 5, KLU, ``rshunt=1e13``). The CPU times are the whole process's, medians of the three runs, and ngspice's own analysis time of the same runs.

.. list-table::
   :header-rows: 1

   * - Phase generator
     - Commit
     - MOS in the deck
     - CPU, whole process
     - ngspice analysis time
     - Per cycle
     - Newton iterations
     - Accepted points
     - Rejected points
   * - inverters, nand gates and delay cells
     - d4af016
     - 265
     - 58.6 s
     - 57.5 s
     - 9.6 s
     - 21,788
     - 5,112
     - 1,751
   * - decode ramps
     - 9180355
     - 219
     - 41.9 s
     - 41.2 s
     - 6.9 s
     - 16,059
     - 3,991
     - 1,196

The ratio of the two, taken pair by pair, is 0.65 (0.60 to 0.72 over the three pairs), against the 0.43 that 2.5 s a cycle needs on the machine that measured 5.8 s a cycle for today's deck. The iterations fall to 0.74 and the accepted points to 0.78. The phase generator has 90 MOS instead of 122, each level shifter 5 instead of 7, and the reset path 2 instead of the kit and gate's 6 and the detector's VDDD-side inverter.

The rest of the cost sits at the clock edges. On the new deck, a cycle after the first takes about 3,350 Newton iterations, of which about 600 fall in the 60 ns after the falling CLK edge (level shifters, decode and S_R), 900 between 200 ns and 1 us after it (S4a, EO, S4b and the references, and OTA1's response), and 1,100 in the 200 ns after the rising edge; the edge windows need 4.5 to 5 iterations a point against about 2.1 in HOLD and SAMPLE. The deck of commit 42bb903 with piecewise-linear sources in place of the level shifters, the detector and the phase generator, at the switch times of the new phase generator at tt and with the sequencer still in d_cosim, took 8,342 iterations and 2,935 points (2.8 iterations a point).

Two changes outside the phase generator were measured on the same deck, one run each on an idle machine: merging the extracted sampler's parallel fingers into one device each (60 MOS to 29, by hand in a copy of the deck) took 8% less time at the same iterations, because signoff's extraction keeps every finger as a device; and ``trtol`` 15 took 12,427 iterations and 3,051 points, 0.77 and 0.76 of ``trtol`` 5.

Truncation settings
-------------------

The settings were compared as in the note on the time step collapse: the loop deck that signoff wrote at tt, stopped after 24 cycles (the pair swap at cycle 20 included), with VDD moved by a few millivolts, one ngspice thread a run, two runs at a time, 2026-12-21. All runs use gear integration, ``reltol=1e-4``, KLU and ``rshunt=1e13``.

.. list-table::
   :header-rows: 1

   * - Settings
     - Commit
     - Runs stopped
     - Newton iterations of a completed run
     - Accepted points
   * - default ``chgtol``, ``trtol`` 5 (today's)
     - d4af016
     - 0 of 6 (tt, 3.298 to 3.303 V)
     - 104,400 to 104,900
     - about 24,000
   * - default ``chgtol``, ``trtol`` 5 (today's)
     - 2baaaba
     - 1 of 6 (tt)
     - 76,700 to 77,200
     - about 18,600
   * - default ``chgtol``, ``trtol`` 5 (today's)
     - 9180355
     - 0 of 10 (tt, 3.296 to 3.304 V; slow_cold and fast_hot at their VDD)
     - 76,400 to 77,600
     - about 18,600
   * - default ``chgtol``, ``trtol`` 7
     - 2baaaba
     - 0 of 6 (tt)
     - 70,900 to 71,600
     - about 17,100
   * - default ``chgtol``, ``trtol`` 15
     - 2baaaba
     - 0 of 6 (tt)
     - 59,000 to 59,400
     - about 13,950
   * - default ``chgtol``, ``trtol`` 15
     - 9180355
     - 1 of 12 (6 at tt, 3 at slow_cold and 3 at fast_hot)
     - 58,500 to 59,900
     - about 13,900
   * - ``chgtol=1e-13``, ``trtol`` 7
     - 2baaaba
     - 1 of 6 (tt)
     - 49,100 to 50,000
     - about 11,300
   * - default ``chgtol``, ``trtol`` 15, steps of at most 100 ns
     - 9180355
     - 0 of 10 (6 at tt, 2 at slow_cold and 2 at fast_hot)
     - 65,700 to 67,100
     - about 17,400

Commits 2baaaba and 9180355 differ only in the reset path of the sequencer. None of these runs stopped at a clock edge, where the level shifters and the first phase generator used to stop them. All three stops fell in a HOLD after the pair swap (662.5 us twice, 691.9 us once), 4 to 6 us after the rising CLK edge, while OTA1's folding node ``fl`` came back from its slew limit: in the stopped run at 662.5 us it fell from 2.2 V to 0.6 V in the last microsecond at up to 2.4 mV/ns, with steps of 170 to 200 ns, and the next Newton step gave NaN at node ``vcm``. No switch moves there. A looser truncation setting alone therefore saves a quarter of the iterations (``trtol`` 15) or more, but these runs do not show that it stops less often, and one stopped run in a dozen is too many for the 44 whole-loop runs of a sign-off.

The steps that ended in NaN were set by the deck's step limit of 200 ns. With a limit of 100 ns, which the budget of the whole-loop transient still allows, both stopped decks that were rerun completed (the one at 691.9 us with ``trtol`` 15 at commit 9180355 and the one at 662.5 us with ``trtol`` 5 at commit 2baaaba, which took 84,383 iterations), and so did every run of the last row. The recommended settings for the whole-loop decks are therefore ``trtol`` 15 (``set xtrtol=15``) with ``tran 50n ... 0 100n``, and otherwise today's: 0.86 of the iterations of today's settings with the new phase generator, and 0.63 of those of today's phase generator at today's settings. Ten runs without a stop show that the rate is lower, not that it is zero. ``benches/loop_benchmark_recommended.sp`` is the benchmark at these settings (``make loop-benchmark BENCHMARK=loop_benchmark_recommended``): on 2026-12-21, at commit 9180355 and on a loaded machine, it took 14,239 iterations and 3,938 points for the six cycles, against 16,059 and 3,991 at today's settings.
