Electrodes on VOUT before the force switch opened
=================================================

At the end of the precharge the first cut of the compact phase generator closed EO 52 ns before it opened FP, so E1 was tied to VDD and VOUT together (transient of the phase generator schematic alone at tt). The lock-out gate that lets FP close for one polarity only took the slow, ramping node of the 1 us hold-extension cell as its input. That gate switched at its own threshold, later than the clean output that releases EO.

Fix: the lock-out gates take clean inverted copies of the held polarities (``forcep_heldb``, ``forcen_heldb``). In the same transient FP then opened 77 ns before EO closed, and the ``levelshift`` bench counts overlaps of exclusive switch groups at every corner.
