Loop model took the self-test pull one SAMPLE early
===================================================

In the tester testbench (Icarus, a = 0.25, no noise, 2026-12-21) the read of frame 0 of a test frame, which comes before the first update of the test mode, already held a quarter of the shift (-4.3175 mV of -17.27 mV).

Cause: the first FORCE request of a frame rises at the CLK edge where the last normal SAMPLE ends. ``rtl/loop_model.sv`` set its pull on the FORCE edge and applied it on SAMPLE's falling edge, and Icarus ran the FORCE edge first, so the normal SAMPLE before the frame moved Vm towards the shifted value. Settled values were not affected, so neither the sequencer testbench nor the model bench could see it.

Fix: the model takes the pull when SAMPLE rises and clears it there, so an update reads only the FORCE that came before its own SAMPLE. The same run then read frame 0 at the value at rest and frame 1 one update away.
