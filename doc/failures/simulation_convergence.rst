Simulation stops and operating points
=====================================

With ngspice's default relative tolerance two whole-loop runs at tt stopped with "timestep too small" at node ``vcm``, one at the end of a precharge in the self-test bench and one in a normal HOLD of the loop bench. Raising the transient iteration limit did not help. Fix: every whole-loop deck runs gear integration with ``reltol=1e-4``, and the same runs then completed.

The supply-current bench with the synthesised sequencer found no operating point, because the flip-flops and the floating summing node of OTA2 gave the solver no unique state. Fix: that bench starts from 0 V with the supplies ramped in 5 us, VOUT and the summing node preset to VCM, and reset released at 10 us. The current is averaged over cycles 6 to 10.

The ``offset`` and ``levelshift`` benches reach their operating point only through ngspice's transient fallback, which sign-off reports as a note. Both benches then run many cycles or a full request sequence before anything is measured, so no figure is taken at the operating point.
