Watcap datasheet
================

Watcap reads a differential capacitive accelerometer with a self-balancing capacitor
bridge. Once per 32 kHz clock cycle the fixed electrodes are driven from the output to
the references, the charge that reaches the proof mass is integrated, and a quarter of the
remaining error is taken out of the output. The output settles to

.. math::

   V_m = x \cdot V_o, \qquad x = \frac{C_1 - C_2}{C_1 + C_2},

with Vo = 1.0 V set by the references, so the transfer needs no trim. An electrostatic
self-test moves the proof mass on command, so that a production tester can check the
sensor and the readout without shaking the part. The IP is built in IHP SG13G2 with
3.3 V devices for the analog path and the kit's standard cells on VDDD for the sequencer.

With the sensor of the benches (C0 = 4.83 pF per side at rest, 3.1 um gaps, 150 N/m), the
full scale x = ±0.25 is about ±20 g, and 1 uV/rtHz at the output is 10 aF/rtHz of
differential capacitance or 83 ug/rtHz of acceleration.

Functional diagram
------------------

::

                 VDD   VDDD   CLK RST_N TEST POL
                  |     |      |    |    |    |
          +-------+-----+------+----+----+----+--------+
   VREFP -+  reference switches        sequencer       |
   VREFN -+  and force switches  <---  and phase       |
   VCM ---+                            generator       |
          |   E1 |          | E2                       |
          +------+----------+--------------------------+
                 |          |
                [C1] sensor [C2]
                  \        /
                   +- PM -+
                      |
          +-----------+--------------------------------+
          |  OTA1 sampler, C3 ---> C4 ---> OTA2, Cf    +---> VOUT = VCM + Vm
          +--------------------------------------------+
                                 |
                                VSS

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Level or range
     - What the pin needs
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V
     - about 6 uA at 3.3 V, no more than 16 uA
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - may rise, fall or dip in any order against VDD
   * - CLK
     - digital input, VDDD
     - 32 kHz, 50% duty
     - HOLD while high, SAMPLE while low
   * - RST_N
     - digital input, VDDD
     - low active, asynchronous
     - forces HOLD at once; released on the next falling CLK edge
   * - TEST, POL
     - digital inputs, VDDD
     - static between frames
     - taken at a frame boundary; POL high gives a positive shift
   * - VCM
     - analog input
     - VDD/2
     - 1 kOhm or less; about 23 pC in each test frame (see below)
   * - VREFP, VREFN
     - analog inputs
     - VCM + 1.0 V, VCM - 1.0 V
     - 1 kOhm or less; settled within each SAMPLE half
   * - E1, E2
     - analog outputs
     - VSS to VDD
     - the fixed electrodes of C1 and C2, 2 pF to VSS simulated on each
   * - PM
     - analog inout
     - VCM in operation
     - the proof mass, 2 pF to VSS simulated; driven only in FORCE and its precharge
   * - VOUT
     - analog output
     - VCM + Vm
     - up to 10 pF; valid in the second half of HOLD

Electrical characteristics
--------------------------

Every limit is the specification's. A figure marked "transistors" comes from an ngspice
transient of the whole circuit or of a block at transistor level, with the sampling stage
simulated as extracted from its layout where the row's bench uses it. The noise figure is
an estimate from ``.noise`` runs of the blocks in their sampled configurations, because
ngspice has no periodic noise analysis and its devices make no noise in a transient. The
model row compares the real-number loop model with the transistors.

.. generated: characteristics, by tools/datasheet.py, do not edit

From the CI run (``.ci/run`` in a fresh clone with an empty HOME) of 2026-12-21 at commit 87b955b, ``signoff run signoff/watcap.toml`` (report written 2026-12-21), verdict PASS. The typical value is the one at tt (a range where the row is swept), the worst is the sign-off's worst over tt, slow_cold and fast_hot with the corner where it was found.

.. list-table::
   :header-rows: 1

   * - Row
     - Parameter
     - Limit
     - Typical
     - Worst
     - At
     - Source
     - Status
   * - ``function_tt``
     - Settled Vm at x = +0.25, error against x*Vo; transistors, typical
     - at most 5 mV
     - 0.0407
     - 0.0407 mV
     - tt
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``function``
     - Settled Vm at x = +0.25, error against x*Vo; transistors, every corner
     - at most 5 mV
     - 0.0407
     - 0.06447 mV
     - slow_cold
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``gain``
     - (Vm(+0.25) - Vm(-0.25)) / (0.5 Vo); transistors, every corner
     - at least 0.99, at most 1.01 V/V
     - 1
     - 0.9999 V/V
     - slow_cold
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``offset``
     - |Vm| at C1 = C2, untrimmed, fixed-seed mismatch run; transistors, typical
     - at most 10 mV
     - 0.02426 to 0.6412
     - 0.6412 mV
     - tt sample 9
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``settling``
     - Cycles to within 1% of final Vm after a step in x from 0 to 0.25, sensor capacitance at 0.8, 1.0 and 1.2 of nominal; transistors
     - at most 24 cycles
     - 14 to 21
     - 23 cycles
     - slow_cold cscale=0.8
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``selftest``
     - Vm shift in test mode against the sensor model's prediction, each polarity (POL low and high); transistors
     - at most 15 %
     - 0.3386 to 0.5041
     - 0.9618 %
     - slow_cold pol=1
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``startup``
     - Reference started and Vm settled within 1% after the end of the supply ramp (10 us and 1 ms ramps); transistors
     - at most 2 ms
     - 1.14 to 1.161
     - 1.255 ms
     - slow_cold ramp_us=10
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``reference_start``
     - Beta-multiplier current within 10% of final after the end of the supply ramp; transistors
     - at most 2 ms
     - 0 to 0
     - 0.0005715 ms
     - slow_cold ramp_us=10
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``current``
     - Supply current I(VDD) + I(VDDD) at 3.3 V and 27 C, sequencer included; transistors, typical
     - at most 16 uA
     - 5.92
     - 5.92 uA
     - tt
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``noise``
     - Output noise density at 10 Hz; model, estimated from .noise and sampled kT/C
     - at most 10 uV/rtHz
     - 1.358
     - 1.443 uV/rtHz
     - fast_hot
     - estimate from .noise of the blocks, extracted sampler, other blocks schematic
     - met
   * - ``model_agreement``
     - |Vm(model) - Vm(transistors)| settled at x = 0.25
     - at most 3 mV
     - 0.006092
     - 0.01181 mV
     - slow_cold
     - model against transistors, extracted sampler, other blocks schematic
     - met
   * - ``ota1_stability``
     - OTA1 loop phase margin in its highest-feedback phase, with its real load; transistors
     - at least 60 deg
     - 88.74
     - 88.71 deg
     - fast_hot
     - transistors, schematic
     - met
   * - ``ota2_stability``
     - OTA2 loop phase margin with Cf feedback and the electrode and output load; transistors
     - at least 60 deg
     - 87.02
     - 84.42 deg
     - fast_hot
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``sequencer_bench``
     - Failed checks of the self-checking sequencer testbench around the loop model
     - at most 0 count
     - 0
     - 0 count
     - tt
     - logic simulation (Icarus)
     - met
   * - ``sequencer_reset``
     - Outputs unknown after reset in Icarus
     - at most 0 count
     - 0
     - 0 count
     - tt
     - logic simulation (Icarus)
     - met
   * - ``sequencer_setup``
     - Worst setup slack of the routed sequencer at the slow and fast Liberty corners, 5% derate
     - at least 0 ns
     - 999.7
     - 999.7 ns
     - tt
     - OpenROAD flow, slow and fast Liberty
     - met
   * - ``sequencer_hold``
     - Worst hold slack of the routed sequencer at the slow and fast Liberty corners, 5% derate
     - at least 0 ns
     - 0.138
     - 0.138 ns
     - tt
     - OpenROAD flow, slow and fast Liberty
     - met
   * - ``sequencer_route``
     - Routing violations of the sequencer after detailed routing
     - at most 0 count
     - 0
     - 0 count
     - tt
     - OpenROAD flow, slow and fast Liberty
     - met
   * - ``phase_states``
     - Level shifters and phase generator: switch states wrong at the ten checkpoints of the request sequence
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``phase_overlap``
     - Exclusive switch groups closed together during the request sequence
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``dead_time_min``
     - Shortest dead time between switch groups
     - at least 20 ns
     - 45.75
     - 41.07 ns
     - fast_hot
     - transistors, schematic
     - met
   * - ``dead_time_max``
     - Longest dead time between switch groups, S4a delay included
     - at most 500 ns
     - 267.2
     - 328.9 ns
     - slow_cold
     - transistors, schematic
     - met
   * - ``levelshift_off``
     - Level shifter outputs high after a supply ramp without VDDD
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``levelshift_crossing``
     - Switch states wrong at slow, 0 C, VDD 3.6 V and VDDD 1.08 V
     - at most 0 count
     - 
     - 0 count
     - slow_cold vdd=3.6
     - transistors, schematic
     - met
   * - ``selftest_v1_max``
     - Highest OTA1 output in test frames, which the precharge must not lift above the supply
     - at most 3 V
     - 1.688 to 1.688
     - 1.85 V
     - fast_hot pol=0
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``bias_start``
     - Reference within 10% of a running copy after the core is released from its off state
     - at most 100 us
     - 0.7892
     - 1.577 us
     - slow_cold
     - transistors, schematic
     - met
   * - ``bias_restart``
     - Reference within 10% of a running copy after VDD dips to 0.4 V for 10 us
     - at most 100 us
     - 0.1595
     - 0.1595 us
     - tt
     - transistors, schematic
     - met
   * - ``selftest_electrodes``
     - Largest excursion of E1 or E2 above VDD or below VSS in the self-test run
     - at most 0.2 V
     - 0.03022 to 0.03022
     - 0.03562 V
     - fast_hot pol=0
     - transistors, extracted sampler, other blocks schematic
     - met
   * - ``vddd_detector_unsafe``
     - VDDD levels from 0.55 to 0.80 V at which a shifter with the detector still holds its request 10 us after being asked to clear, VDD 3.6 V
     - at most 0 count
     - 0
     - 0 count
     - tt vdd=3.6
     - transistors, schematic
     - met
   * - ``vddd_detector_margin``
     - Highest VDDD at which the detector clears, above the lowest at which a shifter clears on its own within 10 us, VDD 3.6 V
     - at least 10 mV
     - 90
     - 50 mV
     - slow_cold vdd=3.6
     - transistors, schematic
     - met
   * - ``vddd_detector_record``
     - Steps of the detector bench in which the shifters were not set before VDDD dropped
     - at most 0 count
     - 0
     - 0 count
     - tt vdd=3.6
     - transistors, schematic
     - met
   * - ``vddd_detector_lost``
     - Detector not clearing with VDDD at 0
     - at most 0 count
     - 0
     - 0 count
     - tt vdd=3.6
     - transistors, schematic
     - met
   * - ``vddd_detector_current``
     - Detector supply current with VDDD present or lost
     - at most 50 nA
     - 28.79
     - 32.76 nA
     - fast_hot vdd=3.6
     - transistors, schematic
     - met
   * - ``vddd_loss_hold``
     - VDDD lost for 100 us during FORCE_P: time from the loss to HOLD, precharge included
     - at most 15 us
     - 2.272
     - 2.505 us
     - slow_cold
     - transistors, schematic
     - met
   * - ``vddd_loss_states``
     - VDDD lost: shifter outputs other than OUT 0 and OUTB 1, or switches other than HOLD's, from 15 us after the loss until the return
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``vddd_loss_return``
     - VDDD lost: cycles from VDDD back at 1.08 V to the first SAMPLE
     - at most 2 cycles
     - 1.456
     - 1.456 cycles
     - slow_cold
     - transistors, schematic
     - met
   * - ``vddd_loss_before``
     - VDDD lost: no SAMPLE before the test frame, or FORCE_P not closed when VDDD falls
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``vddd_loss_after``
     - VDDD lost: first SAMPLE after the return not a whole half period, or FORCE_P closed with it
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``vddd_late_hold``
     - VDDD 1 ms after VDD: shifter outputs or switches other than HOLD's before VDDD arrives
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``vddd_late_start``
     - VDDD 1 ms after VDD: cycles from VDDD at 1.08 V to the first SAMPLE
     - at most 2 cycles
     - 1.229
     - 1.253 cycles
     - fast_hot
     - transistors, schematic
     - met
   * - ``vddd_late_after``
     - VDDD 1 ms after VDD: SAMPLE not every cycle after the start, or not a whole half period
     - at most 0 count
     - 0
     - 0 count
     - tt
     - transistors, schematic
     - met
   * - ``loop_coefficient``
     - Loop coefficient a of the model at x = 0.25, from the capacitors and OTA1's settling in SAMPLE
     - at least 0.18, at most 0.36
     - 0.2669
     - 0.2427
     - slow_cold
     - model against transistors, extracted sampler, other blocks schematic
     - met
   * - ``current_stretch``
     - Supply current, stretch goal
     - at most 8 uA
     - 5.92
     - 5.92 uA
     - tt
     - transistors, extracted sampler, other blocks schematic
     - met (stretch)
   * - ``noise_stretch``
     - Output noise density at 10 Hz, stretch goal; model
     - at most 4 uV/rtHz
     - 1.358
     - 1.443 uV/rtHz
     - fast_hot
     - estimate from .noise of the blocks, extracted sampler, other blocks schematic
     - met (stretch)

.. end of characteristics

Typical performance
-------------------

.. generated: plot sources, by tools/datasheet.py, do not edit

The transistor records and the noise terms below are from the CI run (``.ci/run`` in a fresh clone with an empty HOME) of 2026-12-21 at commit 87b955b, ``signoff run signoff/watcap.toml``. The model's records are those of ``make model-records`` of 2026-12-21 at commit 7fa230f (``build/model``).

.. end of plot sources

The step response is the held Vm after x steps from 0 to 0.25, from the settling bench of
the sign-off run (transistors, dots) and from the loop model with the parameters that the
model bench finds at each corner (lines). The transistor runs start 20 mV above their answer
before the step, as every whole-loop bench does, so their first value is not 0. The grey
band is ±1% of the step around its final value.

.. image:: plots/settling.png

The self-test record is the held Vm at tt with TEST raised at the start. The large dots
are the values read before each frame's SAMPLE, which carry one update each; the dashed
lines are the sensor model's predicted shift from the value held before the first frame.

.. image:: plots/selftest.png

The transfer is the model's settled Vm from x = -0.25 to +0.25 in steps of 0.01, with its
error from x·Vo at each corner. The error is the charge error e that each cycle leaves,
divided by the loop coefficient a, which grows with |x| as C1 + C2 does. OTA2's finite
gain adds less than 1 uV. The model's parameters and its agreement with the transistors
are listed in ``doc/model.rst``.

.. image:: plots/transfer.png

The noise terms are the noise bench's estimate at tt, each referred to Vm at 10 Hz, with
their root sum of squares.

.. image:: plots/noise.png

Timing
------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - Note
   * - clock period T
     - 31.25 us
     - one bridge update per period
   * - HOLD
     - CLK high, T/2
     - electrodes on VOUT, OTA1 reset, C4 stores OTA1's reset level
   * - SAMPLE
     - CLK low, T/2
     - electrodes on the references, charge moves through C4 onto Cf
   * - read instant
     - 0.5 us before CLK falls
     - VOUT recovers from the electrodes' return in the first half of HOLD
   * - dead time between switch groups
     - 20 to 500 ns
     - over every corner, S4a's delay included
   * - settling after a step
     - at most 24 cycles to 1%
     - 0.75 ms; the loop takes about a quarter of the error out each cycle
   * - test frame
     - 8 periods (16 halves)
     - FORCE for 14 halves, then HOLD and SAMPLE; one update a frame
   * - precharge
     - first 1 us of the HOLD after FORCE
     - PM back to VCM while the electrodes stay on the rails
   * - reset during FORCE
     - HOLD at once
     - the precharge follows, as after a normal FORCE

TEST and POL are registered at the rising CLK edge that starts a frame. In normal
operation every period is a frame boundary, so TEST takes effect at the next rising edge
after it is raised. A test frame that has started is always finished, and POL is held for
the whole frame.

Supply sequence
---------------

VDD and VDDD may come up in either order. While VDDD is missing or below the level at
which the level shifters can still be cleared, a detector in the VDD domain holds every
switch in its HOLD state and the sequencer in reset, and the first cycle after VDDD returns
is a normal one. A loss of VDDD during FORCE gives HOLD within 15 us, the precharge
included, and normal cycles resume within two cycles of its return. The reference restarts
by itself after VDD dips, and Vm settles within 2 ms of the end of a supply ramp.

References
----------

The references set the scale of the output, so their noise and any error between VREFP and
VREFN appear at VOUT directly. Each must settle within a SAMPLE half through the benches'
1 kOhm source. Most of the references term in the noise plot is the thermal noise of
the bench's 1 kOhm VCM source without decoupling, so a capacitor on VCM at the host chip
lowers it. VCM also serves the proof mass in test mode. In the precharge after each FORCE it
returns the proof mass from VSS to VCM, and a smaller charge is drawn when FORCE starts.
A host chip that shares VCM with other circuits sees these dips once per test frame, and
none of this size in normal operation.

.. generated: reference load, by tools/datasheet.py, do not edit

VCM as the selftest bench records it behind a 1 kOhm source, over the last whole test frame of each run: the charge that the frame draws, VCM's lowest point, and the time for which VCM is more than 10 mV below its level before TEST.

.. list-table::
   :header-rows: 1

   * - Corner
     - POL
     - VCM before TEST (V)
     - Lowest (V)
     - Charge a frame (pC)
     - Time down (us)
   * - tt
     - 0
     - 1.650
     - 1.465
     - 23.0
     - 0.45
   * - tt
     - 1
     - 1.650
     - 1.465
     - 23.0
     - 0.45
   * - slow_cold
     - 0
     - 1.500
     - 1.346
     - 21.3
     - 0.47
   * - slow_cold
     - 1
     - 1.500
     - 1.346
     - 21.2
     - 0.47
   * - fast_hot
     - 0
     - 1.800
     - 1.588
     - 24.6
     - 0.43
   * - fast_hot
     - 1
     - 1.800
     - 1.588
     - 24.6
     - 0.42

.. end of reference load

The loop recovers within the HOLD that follows, so the held Vm is not affected, but a VCM
source with more than 1 kOhm of output resistance, or a shared VCM whose other loads
cannot take a dip of this size, needs a buffer of its own in test mode.

Self-test procedure
-------------------

The self-test puts the full supply across one gap and none across the other for 14 half
periods of every frame, so that the proof mass moves towards the driven electrode. The
bridge reads the moved mass at the end of each frame's SAMPLE, and Vm converges to the
shifted value by a quarter of the remaining distance each frame.

.. generated: tester procedure, by tools/datasheet.py, do not edit

1. Run the part with TEST low for at least 32 clock periods (1 ms) after reset or after the last test frame.
2. Read Vm (VOUT - VCM) in the HOLD of each of 4 consecutive periods, 0.5 us before CLK falls, and take their mean as the value at rest.
3. Raise TEST with POL low during a HOLD. The first test frame (frame 0) starts at the next rising CLK edge, and each frame lasts 8 periods (250 us).
4. Wait 24 frames (6 ms). Read Vm in the last HOLD of frames 24 to 27, 7.5 periods after each frame starts and 0.5 us before CLK falls, and take the mean of the 4 reads. The shift is this mean less the value at rest.
5. Lower TEST during frame 27. The frame finishes, and normal operation resumes at the rising CLK edge that ends it.
6. Repeat steps 1 to 5 with POL high.
7. Measure VDD, and pass the part if each shift lies within the window for that VDD (interpolate between the rows, since the shift scales with VDD squared).

The procedure takes 520 clock periods (16.25 ms) for both polarities. Frame j carries j updates of the test mode, so the read of frame 24 still lacks (1 - a)^24 of the shift, about 0.1% at a = 0.25, and the mean of frames 24 to 27 lacks 0.5% at the lowest loop coefficient (0.182). The mean of 4 reads halves OTA2's white noise, which each read of VOUT carries, but takes less off the loop's own noise, because the held value carries an update's error into the following ones.

The tester bench runs the procedure on 2000 nominal parts with the loop model in Icarus, each read with 88.4 uV rms of read noise and each update with 33.1 uV rms of loop noise (fixed seeds). These are the noise estimate's figures at tt (``read_noise_uv`` and ``update_noise_uv`` of the noise bench), which ``watcap/tester.py`` names with the run they came from. In ``signoff sim signoff/watcap.toml tester`` of 2026-12-21 at commit 6dcda2a (loop model), the shift's sigma was 0.49% of the shift and 0.0% of the parts fell outside the window. A fit of Vinf + d·r^j with r free to one read in each of frames 3 to 6, on the same records, gave a sigma of 8.7% and failed 10.5% of the parts. Only the benches, whose transients carry no noise, read the shift by extrapolating the loop's convergence.

.. end of tester procedure

.. generated: self-test window, by tools/datasheet.py, do not edit

Computed from the sensor model by ``watcap.measure.predict_selftest_shift`` for the nominal frame, with the pass window of ±15% of the ``selftest`` row.

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - POL
     - Predicted shift (mV)
     - Pass window (mV)
   * - 3.0
     - 0
     - -14.18
     - -16.31 to -12.06
   * - 3.0
     - 1
     - +14.18
     - +12.06 to +16.31
   * - 3.3
     - 0
     - -17.27
     - -19.86 to -14.68
   * - 3.3
     - 1
     - +17.27
     - +14.68 to +19.86
   * - 3.6
     - 0
     - -20.69
     - -23.79 to -17.59
   * - 3.6
     - 1
     - +20.69
     - +17.59 to +23.79

.. end of self-test window

A proof mass that cannot move gives no shift in either polarity, and a spring or a gap
away from its nominal value moves the shift by the same factor in both.

Layout
------

The sampling stage (OTA1, C3 and the proof-mass switches) is drawn. C3's bottom plate sits
on OTA1's output, so that its parasitic does not load the proof mass, and the input pair is
a common-centroid array in its own guard rings.

.. image:: sampler_layout.png

Generation
----------

The tables marked as generated and the plots in ``doc/plots/`` are written by
``tools/datasheet.py`` from one sign-off run (``build/signoff/watcap``) and the model's
records (``make model-records``, which writes ``build/model``); ``make datasheet`` runs it.
