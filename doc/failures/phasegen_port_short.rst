Phase generator node shorted to its own input
=============================================

The first cut of the compact phase generator named the output of its sample gate ``sample``. SPICE names are not case sensitive, so that node was the ``SAMPLE`` input port, and the gate fought the level shifter that drives it. In the bench the invalid request pattern (HOLD and SAMPLE both high) then closed S4b and the reference switches for a few nanoseconds.

Fix: internal nodes of ``phasegen`` never reuse a port name (``sample_go``, ``sample_gob``). The phase generator check run prints ``bmax`` over the invalid pattern, which fell from 3.33 V to below 1 nV.
