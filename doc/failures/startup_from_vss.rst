Start-up bench never started from VOUT at VSS
=============================================

The first start-up bench began with every node at 0 V and ramped the supplies. VOUT followed VCM up the ramp, because Cf carried no charge, so the loop started from Vm near 0 and travelled only the 0.25 V to x*Vo. Presetting VOUT to VSS and the summing node to VCM at the start of the run did not hold either: in a run of the whole circuit at tt with the 10 us ramp (schematic, 2026-12-21) both nodes sat at 0.73 to 0.77 V after 1 us, and Vm was +65 mV once the ramp was over.

Cause: while VDD is near 0 V the summing node cannot sit 1.65 V above it. S4b's PMOS has its gate at 0 V, so its channel and its junction to the n-well discharge the node within nanoseconds, and Cf loses the charge that the preset gave it. No node can hold more than a junction's drop beyond the rails before the supply is up, so no preset carries VOUT at VSS through a ramp.

Fix: the bench holds VREFP and VREFN at VSS for twelve cycles after the reset is released. The bridge then balances at VOUT = VSS, and the loop itself drives VOUT there before the references rise with a 1 us edge. At tt with the 10 us ramp Vm was -1645 mV (VOUT 5 mV above VSS) at the last read before the references rose, and the loop settled at x*Vo 1.19 ms after the end of the ramp. The settling time still counts from the end of the ramp, so the row now covers the longest travel the loop can be asked for.
