Electrodes back on VOUT between SAMPLE and FORCE
================================================

In the first cut of the ramp phase generator the gate that releases EO read only the sample ramp and the two force holds. At a request that goes from SAMPLE straight to FORCE_N (the ``levelshift`` request sequence at 60 us, phase generator and level shifters alone at tt, 2026-12-21), EO closed 172 ns after the request and was still closed when FN closed at 375 ns, so E1 was tied to VOUT and to VSS at once.

Cause: after SAMPLE the ramp rises past EO's threshold in about 100 ns, while a force hold node falls through the same gate's threshold only about 200 ns after its decode. The sequencer always enters FORCE from SAMPLE, so this is the normal entry to a test frame, not a corner case.

Fix: EO's gate also reads both force decodes, which fall about 30 ns after the request. EO then stays open from SAMPLE into FORCE at every corner, and the ``levelshift`` bench counts EO closed together with FP or FN as an overlap.
