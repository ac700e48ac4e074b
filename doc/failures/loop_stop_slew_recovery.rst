Loop bench stopped while OTA1 left its slew limit
=================================================

With the ramp phase generator at commit 2baaaba, the loop bench at tt stopped with "timestep too small" at 662.5 us, node ``vcm``, the whole solution NaN (``signoff sim`` of the loop bench, 2026-12-21), so the ``function_tt``, ``function`` and ``gain`` rows were not measured. The same deck stopped at the same instant when it was run again.

Cause: not the digital path. The stop fell 6.2 us into the second HOLD after the loop bench's pair swap, when no switch moves. After the swap's large SAMPLE, S_R shorts the charge left on C3 and OTA1 slews PM back to VCM for about 6 us, with its folding node ``fl`` pulled up near the tail. As the input pair came back into balance, ``fl`` fell from 2.2 V to 0.6 V in the last microsecond at up to 2.4 mV/ns, while the time step stayed at 170 to 200 ns, the deck's limit, and the next Newton step gave NaN. The note on the time step collapse records stops in the same place with tighter truncation settings. In 24-cycle runs of the loop deck at tt with VDD moved by a few millivolts, such stops came in 3 of 57 runs over several settings and the two commits, all in a HOLD after the swap.

Fix: none in the circuits. At commit 9180355, whose only change is the sequencer's reset path, the loop bench at tt completed, which shows a perturbation and not a cure. With a step limit of 100 ns both stopped decks that were rerun completed, and the loop benchmark's page recommends that limit with ``trtol`` 15 for the whole-loop decks.
