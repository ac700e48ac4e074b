S4a closing before the electrodes returned
==========================================

The first cut of the ramp phase generator read every SAMPLE-side switch off one ramp, with thresholds in the order S_R, S4a, EO, S4b. At the end of SAMPLE (phase generator and level shifters alone at tt, 2026-12-21) S4a closed 6 ns before EO, against the order that the timing table asks for, although its static threshold lay 0.26 V above EO's.

Cause: EO's threshold gate pulled its 40 fF output down through a weak stack, so on the ramp's faster rise at the end of SAMPLE it switched late. One ramp also could not give S4a's 270 ns delay and the 50 ns steps after it: at a slope slow enough for the first, S4b closed 690 ns after the request.

Fix: S4a's delay comes from a slow node of its own, and a second, faster ramp that starts from it sets S4a, EO and S4b in turn. S_R opens with the request itself and closes only after S4a. At tt S4a then opens 266 ns after S_R, and at the end of SAMPLE S4a closes 48 ns after EO.
