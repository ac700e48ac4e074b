Whole-loop simulation too slow
==============================

With the first phase generator (about 160 devices, separate delay and drive cells, an inverter on every request input) the whole loop ran at about 17 s of CPU per clock cycle at the typical corner, against a plan of 1.5 s. The load time of the PSP models dominated (about 6 us per device evaluation), and every clock edge rippled through ten or more logic stages, each adding small time steps.

Fix: the level shifter gives both polarities, the phase generator merges each delay with its switch driver and shares one phase for S4b and the reference switches, the decks use ngspice's default relative tolerance with gear integration, and the time step is capped at 200 ns. The loop bench then ran at about 5 s per cycle. The default tolerance moved the held Vm of a 30-cycle run by less than 0.01 mV against ``reltol=1e-4``.
