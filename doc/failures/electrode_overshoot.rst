Electrodes pushed past the rails in test frames
===============================================

In the self-test bench at tt with POL high (schematic, 2026-12-21) E1 rose 0.328 V above VDD about 110 ns after each precharge began, and E2 fell 0.126 V below VSS 140 ns after FORCE entry. A one-frame copy of the deck with POL low gave 0.328 V above VDD on E2 and 0.032 V below VSS on E1. The junctions of the switches on those electrodes then conduct, and the excursion grows with the edge rate of the proof mass.

Cause: the precharge lifts PM from VSS to VCM at up to about 70 mV/ns and FORCE entry pulls it down at up to about 80 mV/ns, while the electrode on the far side of each 4.8 pF gap sits on a rail through a force switch. The first force switches (PMOS 2 um, 2.8 kohm, and NMOS 1 um, 1.7 kohm, at tt with the full gate drive) could not carry the gap's displacement current.

Fix: the force switches are PMOS 20 um in four fingers (290 ohm) and NMOS 8 um in two fingers (200 ohm). With the same one-frame deck the excursion was 0.107 V at tt with PMOS 10 um and NMOS 4 um, and 0.056 V in either polarity at fast_hot with the final sizes. The full self-test runs at tt gave 0.058 V in both polarities, and the ``selftest_electrodes`` row holds the excursion to 0.2 V at every corner in both polarities.

The edge rate of PM is set mostly by the 1 kohm source of the bench's VCM, so a host with a stiffer VCM would lift PM faster. The sampling stage's own switches can bound it instead. In the one-frame deck at tt with the first force switches, S_M of 0.3/1 um and S_MC of 0.6/0.5 um (NMOS) and 2/0.5 um (PMOS) cut both PM edges from 67 and 81 mV/ns to 25 mV/ns, the excursion from 0.328 V to 0.160 V and the VCM sag of the precharge from 0.45 V to 0.17 V, and PM still came within 0.06 mV of VCM in the 1 us precharge. These switch sizes are now those of the schematic and the drawn sampler, together with the stronger force switches, and the ``selftest_electrodes`` row of each sign-off run prints the excursion with both.
