Noise bench operating point with 1 TOhm across the integrators
==============================================================

The first noise decks gave each integrating amplifier 1 TOhm (``noisy=0``) across its feedback capacitor. At tt (2026-12-21, ``noise`` bench by hand with the extracted sampler) the HOLD and SAMPLE operating points failed dynamic gmin, true gmin and source stepping and fell back to ngspice's transient operating point, which left VOUT at 1.03 V and OTA1's follower output 0.19 V below VCM. The ``.noise`` runs on that point gave an output density of many millivolts per root hertz. With 10 GOhm the HOLD and SAMPLE points were found at tt, but SAMPLE failed the same way at slow_cold.

Cause: most likely the feedback conductance, 1e-12 S for 1 TOhm, which is as small as the gmin that ngspice puts on every node, so that the amplifiers' open-loop gain leaves the Newton iteration no usable start; this was not traced further. Without any path the operating point is not defined at all (R17 in the design review).

Fix: 1 GOhm across Cf and across C3, open above 8 Hz and 32 Hz, where the CDS weight and OTA2's noise gain make it invisible to every term. The bench now fails when an operating point falls back to the transient one, and it compares the amplifiers' nodes with a driven transient (largest difference 0.42 to 0.80 mV at tt, slow_cold and fast_hot).
