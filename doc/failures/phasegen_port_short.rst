Phase generator node shorted to its own input
=============================================

The first cut of the compact phase generator named the output of its sample gate ``sample``. SPICE names are not case sensitive, so that node was the ``SAMPLE`` input port, and the gate fought the level shifter that drives it. A transient of the phase generator schematic alone at tt, with ideal requests, then closed S4b and the reference switches for a few nanoseconds while HOLD and SAMPLE were both requested, a pattern that must give HOLD.

Fix: internal nodes of ``phasegen`` never reuse a port name (``sample_go``, ``sample_gob``). In the same transient the S4b phase then stayed below 1 nV through the invalid pattern, and the ``levelshift`` bench checks that pattern at every corner.
