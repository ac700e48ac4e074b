Design review
=============

The plan was worked through by reviewers who had only the requirements and the plan, and each fault that they could show with a concrete case is listed below with its fix. Findings DR1 to DR15 come from the first review and R1 to R3 from a second one. A test or run marked *not built* does not exist yet and stands in ``signoff/pending``.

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
     - The step is applied in the HOLD before a SAMPLE and the final value is the mean of cycles 45 to 50.
     - ``settling`` row at 0.8, 1.0 and 1.2 of nominal; the slow, -20% crossing outside CI is *not built*
   * - DR6
     - S_R and S4a opened together, so C4 could not store the charge injected by S_R.
     - minor
     - S4a opens 100 to 300 ns after S_R.
     - ``offset`` row, ``levelshift`` bench dead times
   * - DR7
     - A step of x from -0.25 to +0.25 needs 1.37 V of OTA1 swing at worst, more than it has at 3.0 V.
     - minor
     - The budget states that this step clips and recovers.
     - ``loop`` bench (its +0.25 to -0.25 swap clips and recovers), ``startup`` bench from VOUT at VSS
   * - DR8
     - VDDD arriving after VDD could leave a level shifter reading a FORCE request.
     - minor
     - Each level shifter reads 0 while VDDD is absent, and invalid requests give HOLD.
     - ``levelshift`` bench prints ``ls_off_high``; the run with VDDD 1 ms late is *not built*
   * - DR9
     - POL applied after the non-overlap logic could tie an electrode to VDD and VSS at once.
     - minor
     - One-hot requests HOLD, SAMPLE, FORCE_P and FORCE_N.
     - ``levelshift`` bench prints ``overlap_count``; the sequencer testbench is *not built*
   * - DR10
     - A reset during FORCE skipped the return of the proof mass to VCM.
     - minor
     - The precharge follows the end of every FORCE, whatever request comes next.
     - ``levelshift`` bench; the sequencer testbench is *not built*
   * - DR11
     - OTA1 settling to 1e-4 in SAMPLE needed gm/ID near the weak-inversion limit.
     - minor
     - 1e-2 settling with a closed-loop bandwidth of at least 50 kHz, because settling error only scales the loop coefficient.
     - ``settling`` row
   * - DR12
     - Cf = 20 pF is larger than one MIM device may be.
     - minor
     - Four 5 pF units, the unit of C3.
     - integrator layout DRC, *not built*
   * - DR13
     - The noise budget left out OTA1's folding devices, the S_R residue, the references' source impedance and OTA2's hold noise.
     - minor
     - About 1.0 uV/rtHz in all.
     - ``noise`` row, *not built*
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
