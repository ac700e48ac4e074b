Design review
=============

The plan was worked through by reviewers who had only the requirements and the plan, and each fault that they could show with a concrete case is listed below with its fix. Findings DR1 to DR15 come from the first review, R1 to R3 from a second one, and R4 to R19 from the review of the first whole circuit and of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A self-test frame of 5 FORCE half periods gave 11.3 mV at 3.3 V, 38% short of the expected 18 mV, because the proof mass relaxed before the read.
     - serious
     - Frames of 16 half periods with FORCE for 14, no restore half, and a 1 us precharge of PM at the start of HOLD.
     - ``selftest`` row, both polarities, every corner
   * - DR2
     - A prediction taken from simulated electrode waveforms would follow a wrong duty or a weak VDD switch.
     - serious
     - The prediction integrates the sensor's motion over the nominal frame at the corner's VDD and reads x at the end of SAMPLE.
     - ``tests/test_measure.py``: half force duty fails the 15% window, x read at the end of SAMPLE
   * - DR3
     - Lifting PM from VSS to VCM with the electrodes on VOUT threw 16 pC onto VOUT every test frame.
     - serious
     - PM is precharged while the electrodes still sit at VDD and VSS, then the electrodes move to VOUT.
     - ``selftest`` bench prints ``vout_peak_mv`` and ``frame_mean_diff_mv``
   * - DR4
     - The electrode parasitics draw about 1 pC from VOUT at each HOLD start (40 mV dip), so a cycle-mean reading loses gain.
     - serious
     - Vm is read 0.5 us before the end of HOLD in the measurements, the model comparison and the datasheet.
     - ``tests/test_measure.py`` (16% dip returns the held value), ``loop`` bench prints held value and cycle mean
   * - DR5
     - At slow with a -20% sensor 22 of the 24 allowed updates are needed, so one lost update or an early final value fails the row.
     - serious
     - The step is applied in the HOLD before a SAMPLE. The final value was first the mean of cycles 45 to 50, and is now the limit of the held values' geometric convergence over cycles 10 to 28 after the step (R26).
     - ``settling`` row at 0.8, 1.0 and 1.2 of nominal; slow and hot with a -20% sensor in ``doc/crossings.rst`` (23 cycles)
   * - DR6
     - S_R and S4a opened together, so C4 could not store the charge injected by S_R.
     - minor
     - S4a opens 100 to 300 ns after S_R.
     - ``offset`` row, ``levelshift`` bench dead times
   * - DR7
     - A step of x from -0.25 to +0.25 needs 1.37 V of OTA1 swing at worst, more than it has at 3.0 V.
     - minor
     - The budget states that this step clips and recovers.
     - ``loop`` bench (the +0.25 to -0.25 swap), ``startup`` bench from VOUT at VSS, and the step from -0.25 to +0.25 in ``doc/crossings.rst`` (15 to 18 cycles to 1%)
   * - DR8
     - VDDD arriving after VDD could leave a level shifter reading a FORCE request.
     - minor
     - Each level shifter reads 0 while VDDD is absent, and invalid requests give HOLD.
     - ``levelshift_off`` row; ``vddd_late_*`` rows at every corner and in ``doc/crossings.rst``
   * - DR9
     - POL applied after the non-overlap logic could tie an electrode to VDD and VSS at once.
     - minor
     - One-hot requests HOLD, SAMPLE, FORCE_P and FORCE_N.
     - ``levelshift`` bench prints ``overlap_count``; ``sequencer_bench`` row (one request in every half period)
   * - DR10
     - A reset during FORCE skipped the return of the proof mass to VCM.
     - minor
     - The precharge follows the end of every FORCE, whatever request comes next.
     - ``levelshift`` bench; ``sequencer_bench`` row (HOLD at once after a reset during FORCE)
   * - DR11
     - OTA1 settling to 1e-4 in SAMPLE needed gm/ID near the weak-inversion limit.
     - minor
     - 1e-2 settling with a closed-loop bandwidth of at least 50 kHz, because settling error only scales the loop coefficient.
     - ``settling`` row
   * - DR12
     - Cf = 20 pF is larger than one MIM device may be.
     - minor
     - Four 5 pF units, the unit of C3.
     - ``tests/test_circuits.py`` checks every MIM device against 5,625 um2; the integrator is not drawn, so no layout DRC covers it
   * - DR13
     - The noise budget left out OTA1's folding devices, the S_R residue, the references' source impedance and OTA2's hold noise.
     - minor
     - About 1.0 uV/rtHz in all.
     - ``noise`` row: 1.36 uV/rtHz at tt in the noise bench's run of 2026-12-21, above the 1.0 of this budget (``doc/noise.rst``)
   * - DR14
     - 1 s of CPU per cycle was optimistic for about 230 devices.
     - minor
     - 1.5 s per cycle, tmax of at least 100 ns, offset runs started near balance, and the measured figure recorded.
     - CPU seconds per cycle of the ``loop`` bench in the README
   * - DR15
     - OTA2 sees up to 27 pF in HOLD, with PM held only by OTA1's follower.
     - minor
     - The OTA2 stability bench carries that load and OTA1.
     - ``ota2_stability`` row
   * - R1
     - The level shifters are weakest at slow, 0 C, with VDD at 3.6 V and VDDD at 1.08 V, a pairing that no corner makes.
     - serious
     - A run of the level shifters and the phase generator at that crossing, kept as a row. The latch pull-downs are sized against long-channel PMOS loads for it.
     - ``levelshift_crossing`` row (``levelshift`` bench at slow_cold with VDD = 3.6 V)
   * - R2
     - With S_R open in FORCE, OTA1's output rose to VDD and the precharge step coupled through C3 drove it above VDD. A self-test transient of the schematics at tt (pol = 1, 0.7 ms) with a phase generator copy whose S_R followed EO reached 4.01 V on V1, against 1.68 V with the fix.
     - serious
     - S_R and S4a stay closed through FORCE and the precharge, so V1 follows PM from VSS to VCM.
     - ``selftest_v1_max`` row
   * - R3
     - An OTA2 that just meets its recovery budget leaves 2.3 mV of the HOLD dip at mid-HOLD, so a reader sampling there sees a gain 0.9% low. With the OTA2 built here the ``loop`` bench at tt (schematic, sign-off run of 2026-12-20) gave 0.99979 at the read instant and 1.0011 at mid-HOLD.
     - minor
     - The product documents specify reading VOUT 0.5 us before the end of HOLD, as every row does.
     - ``loop`` bench prints ``gain_mid_hold`` beside ``gain``
   * - R4
     - A start-up record with Vm frozen at +600 mV and the reference node flat at 1 uV passed both start-up rows, and the bench started with Vm near 0 instead of VOUT at VSS.
     - serious
     - The settled Vm is compared with x*Vo of the sensor's own position (within 5 mV) and the reference with a copy of the bias on a steady supply (within 10%). The bench holds VREFP and VREFN at VSS for twelve cycles after reset, so the loop first drives VOUT to VSS (``doc/failures/startup_from_vss.rst``).
     - ``tests/test_measure.py``: frozen record, dead reference, a loop that starts at its answer, a record that never settles, each refused; ``startup`` rows
   * - R5
     - The offset bench started at its own answer, so a VOUT frozen 1.5 mV above VCM, or a run whose sequencer never started, passed.
     - serious
     - Offset runs start 20 mV above balance and the offset is the limit of a geometric fit to the held values; every whole-loop measurement refuses a record in which Vm does not travel or does not converge at the loop's rate, which is what a run whose sequencer never started (no ``.vvp``) gives.
     - ``tests/test_measure.py``: frozen output, a run without SAMPLE updates, a start at the answer, a wrong loop coefficient; ``offset`` row
   * - R6
     - With VDDD lost and VDD present the level shifters kept their last request for more than 20 ms, so a FORCE_P held E1 on VDD and PM on VSS.
     - serious
     - A VDDD detector in the VDD domain (``circuits/vdddet.spice``) clears every shifter and holds the sequencer's reset while VDDD is low.
     - ``vddd_loss_*`` rows (VDDD lost for 100 us during FORCE_P) and ``vddd_late_*`` rows (VDDD 1 ms after VDD), every corner
   * - R7
     - OTA1's input devices were 12 um wide and the phase generator's delay devices 20 and 40 um long, outside the fitted range of the sg13_hv models.
     - serious
     - OTA1's pair is four 6 um units a side; the delays are stacks of 10 um devices.
     - ``tests/test_circuits.py``: every MOS in ``circuits/*.spice`` within W 0.3 to 10 um and L 0.45 (NMOS) or 0.40 (PMOS) to 10 um
   * - R8
     - CLK, RST_N, TEST and POL came from ideal sources.
     - minor
     - Every bench drives them through 1 kOhm with 5 ns edges.
     - every whole-loop and supply bench
   * - R9
     - Precharge and FORCE entry moved PM at up to 81 mV/ns, so E1 reached VDD + 0.33 V and E2 VSS - 0.13 V once a test frame.
     - minor
     - Force switches of 290 and 200 ohm, and S_M and S_MC sized to slow the PM edges (``doc/failures/electrode_overshoot.rst``).
     - ``selftest_electrodes`` row, at most 0.2 V in both polarities
   * - R10
     - The prediction put Vo - Vm and -Vo - Vm across the gaps in SAMPLE, where they see +Vo and -Vo, and the shift read after 14 frames carried (1 - a)^14 of the step.
     - minor
     - The gaps see +Vo and -Vo in SAMPLE. The bench runs seven frames and the shift is the limit of the loop's convergence over frames 3 to 6; the row's description states it.
     - ``tests/test_measure.py`` prediction cases; ``selftest`` row
   * - R11
     - Sizing comments that did not close, C4 redrawn in the stability benches, no wire load on the NOR gates' series nodes, the loop-gain probe copied in two decks, and DR6 without effect.
     - minor
     - Comments recomputed from an operating point; the stability benches instance the blocks and share ``benches/loop_gain.inc``; the NOR gates are gone and every series node of a nand stack has a wire load. DR6: S_R's residue at the output is 32.6 uV at tt, 2.1 uV at slow_cold and 75.6 uV at fast_hot (``sr_injection`` bench, extracted sampler, ``signoff sim`` runs of 2026-12-21), so the late S4a stays and is recorded as having no measurable effect.
     - ``tests/test_circuits.py`` (copies equal to the blocks), ``ota1_stability`` and ``ota2_stability`` rows, ``sr_injection`` bench
   * - R12
     - The sign-off cost about 450 CPU-minutes, the loop bench ran past signoff's 30-minute limit, and looser settings stopped with "timestep too small" at the SAMPLE edge.
     - serious
     - NOR gates with stacked PMOS replaced by inverters and nand gates (``doc/failures/timestep_collapse.rst``), whole-loop runs started 20 mV from the answer and shortened, the self-test read by extrapolation over seven frames, and the settings of that note. The measured figures and what is still open are in the README's benchmark and ``signoff/pending``.
     - CPU and wall time printed by ``.ci/run``; README benchmark
   * - R13
     - After a loss of VDDD the sequencer resumed in an arbitrary state, for example 14 half periods of FORCE_P before its first SAMPLE.
     - serious
     - The detector's output holds the sequencer's reset, released on a falling CLK edge, and the d_cosim model takes its reset from that net; the first cycle after reset is a normal one (``doc/failures/reset_test_frame.rst``).
     - ``vddd_loss_return`` and ``vddd_loss_after`` rows; ``sequencer_bench`` row (reset during FORCE, first cycle after reset)
   * - R14
     - The detector's trip point sat below the lowest VDDD at which a shifter still clears, leaving a band of about 0.54 to 0.7 V in which FORCE_P held.
     - serious
     - The detector trips on a weakened replica of the shifter's pull-down, above that level at the same corner.
     - ``vddd_detector_unsafe``, ``vddd_detector_margin`` and ``vddd_detector_record`` rows (VDDD stepped from 0.55 to 0.80 V, VDD 3.6 V)
   * - R15
     - A shifter with OUT and OUTB both at 0 still passed FORCE_P to the decode.
     - serious
     - The detector clears each shifter's latch, giving OUT 0 and OUTB 1.
     - ``vddd_loss_states`` row, which reads both outputs of each shifter
   * - R16
     - The CPU budget did not close on its own numbers (about 5.4 s a cycle).
     - serious
     - Folded into R12.
     - as R12
   * - R17
     - An integrating phase has no DC operating point of its own (OTA2 in HOLD, OTA1 in SAMPLE), so a ``.noise`` run of either phase reads wrong.
     - moderate
     - In the noise bench only, 1 GOhm with ``noisy=0`` across Cf and C3 (open above 8 Hz with Cf and 32 Hz with C3). Without it both operating points fell back to ngspice's transient one and OTA2's term read about 21,000 uV/rtHz at tt; with 1 TOhm and 10 GOhm the point still fell back at tt and at slow_cold (``doc/failures/noise_operating_point.rst``).
     - ``noise`` bench prints each operating point beside a driven transient at the same instant (0.55 mV apart at most at tt, fails above 50 mV or on a fallen-back point)
   * - R18
     - With the kick device's gate tied to VDD the reference still started from the supply ramp, so no bench showed the start-up circuit working.
     - serious
     - A start-up circuit with no core-off DC solution (``doc/failures/bias_startup.rst``), and a bias bench that starts from the core-off state and dips VDD to 0.4 V for 10 us. The same deck with the kick's gate on VSS is a recorded run outside CI (``make crossings``, ``doc/crossings.rst``).
     - ``bias_start`` and ``bias_restart`` rows, every corner
   * - R19
     - Each precharge draws about 25 pC from VCM, which dipped from 1.65 to 1.20 V for about 0.3 us through the bench's 1 kOhm on the first circuit; a host chip may share VCM.
     - moderate
     - The datasheet states what the VCM source must supply in test mode, from the selftest bench's VCM record of the sign-off run (about 23 pC a frame at tt, VCM down to 1.465 V, in the CI run of commit 156708e).
     - the datasheet's table of the reference load, generated by ``tools/datasheet.py``
