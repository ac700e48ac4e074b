Gain and function figures read the bench's residue
==================================================

The loop bench started 20 mV above the answer of its first pair and took the held Vm after 18 updates, and the second pair's after 29 updates from 0.5 V away. At tt the held values were still 74 uV and 62 uV from where the loop was going (ratio 0.7332 per update), so the ``function`` figure (0.0407 mV) and the gain above 1 (1.00002, 1.00004 at fast_hot) described the bench, not the circuit (Design review of the architecture, R21).

Cause: a held value read after a fixed number of updates keeps (1 - a) to the power of that number of its start distance, and a is 0.18 to 0.36 over corners and sensor, so no fixed count leaves a residue that is small at every corner without many more cycles.

Fix: the settled value of each half is the limit of the geometric convergence of its held values, fitted from the third read of the first half and from the ninth read after the swap, where OTA1 no longer clips and the ratio no longer depends on the error. A fit whose rms departure exceeds 1 uV is refused, and so is a frozen, drifting or clipping tail. On the 50-cycle record of the old bench at tt (``signoff sim``, 2026-12-21, commit d4af016, extracted sampler) the limits give an error of 0.0339 mV and a gain of 0.999994, against 0.0407 mV and 1.00002 from the held values. The shortened bench of commit fb4b481 (28.5 cycles, ``signoff sim``, 2026-12-21, extracted sampler, other blocks schematic) gave:

=========  ================  =========  =================  ==============
Corner     Error (limit)     Gain       Error (held Vm)    Gain (held Vm)
=========  ================  =========  =================  ==============
tt         0.0339 mV         0.999995   1.19 mV            0.99731
slow_cold  0.0695 mV         0.999921   1.57 mV            0.99429
fast_hot   0.0284 mV         1.000002   0.81 mV            0.99914
=========  ================  =========  =================  ==============

The held values of the short run are far from settled, and the limits agree with those of the 50-cycle record at tt within 0.01 uV for the first pair and 0.23 uV for the second.
