Bias start-up held off by its own capacitor
===========================================

The first start-up circuit of the bias kept its kick off once the core had failed to start. The bias alone with its output loads was run at tt with the core held off (vn at 0 V, vp at VDD) while the operating point was found and then released. The kick's gate xs sat at 3.34 V, above VDD, and the resistor node stayed at 34 nV for 200 us. The whole-loop start-up bench never showed it, because the displacement currents of a 10 us supply ramp started the core even with the kick's gate tied to VDD.

Cause: the circuit relied on a 0.1 pF capacitor holding xs at VSS during the supply ramp. In DC nothing pulled xs down, so the leakage of the mirror device charged it to VDD and the core-off state was a DC solution. A slow ramp, a leaky chip or a dip that leaves the core off would have kept the reference off for good.

Fix: three diode-connected PMOS in series hold xs high while the core carries no current, and an NMOS kick from VDD then feeds vn. A quarter-size copy of XMN1 pulls xs low once the core runs, which turns the kick off. The core-off state is then no DC solution. The stack keeps drawing 9.8 nA at tt, 0.7 nA at ss, 0 C, 3.0 V and 35 nA at ff, 70 C, 3.6 V (operating point of the bias with its loads), and the reference voltage is unchanged (53.47 mV at tt).

The ``bias_start`` bench now starts the bias from its core-off state and dips VDD to 0.4 V for 10 us, against a copy of the bias on a steady supply. In its runs at each corner (schematic) the reference came within 10% of the copy's value 0.79 us (tt), 1.58 us (slow_cold) and 0.37 us (fast_hot) after release, and 0.15 to 0.16 us after VDD returned from the dip. The same deck with the kick's gate tied to VSS, run once at each corner outside CI, kept the resistor node below 0.03 mV for the whole 400 us, before and after the dip, and the measurement refused the run, so the kick is what starts the core.
