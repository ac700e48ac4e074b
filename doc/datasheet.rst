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
.. end of characteristics

Typical performance
-------------------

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

1. Run at least three normal cycles after reset.
2. Raise TEST with POL low. The first test frame (frame 0) starts at the next rising CLK
   edge, and each frame lasts 8 periods.
3. Read the held Vm in the last HOLD of every frame, 0.5 us before CLK falls, 7.5 periods
   after the frame starts. The read of frame 0 comes before the first test update and is
   the value at rest (Vm0).
4. The remaining shift shrinks by about 0.75 from frame to frame, so fit
   Vm(j) = Vinf + d·r^j to the reads of frames 3 to 6 and take Vinf. The shift is
   Vinf - Vm0.
5. Lower TEST, let the frame under way finish, and repeat with POL high.
6. Measure VDD, and pass the part if each shift lies within the window for that VDD
   (interpolate between the rows, since the shift scales with VDD squared).

.. generated: self-test window, by tools/datasheet.py, do not edit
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
