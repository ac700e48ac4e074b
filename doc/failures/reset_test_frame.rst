Test frame started by the first edge after reset
================================================

With TEST held high, the sequencer entered a test frame on the first rising CLK edge after reset, so the first SAMPLE came 7.5 cycles after the release (Icarus run of the sequencer alone, reset released at 2 us and again at 402 us, FORCE_P from the next rising edge each time). A reset that the VDDD detector holds during a supply loss would then be followed by 14 half periods of FORCE, against two cycles allowed for the return to HOLD and SAMPLE.

Cause: the frame boundary of the first edge after reset took TEST at once, because a sequencer that is not running counts as being at a boundary.

Fix: the first cycle after reset is a normal one, and TEST is taken at the boundary that follows it. The reset itself is released on a falling CLK edge, half a period before the first rising edge. The same Icarus run then gave HOLD at the first rising edge and SAMPLE 1.6 cycles after the release, followed by the test frame, and the ``vddd_loss`` bench holds the return to two cycles at every corner.
