Whole-loop simulation too slow
==============================

With the first phase generator (about 160 devices, separate delay and drive cells, an inverter on every request input) a 40-cycle whole-loop transient of the schematics at tt took 695 s of CPU, about 17 s a clock cycle against a plan of 1.5 s. The PSP models' load time dominated (about 6 us a device evaluation), and every clock edge rippled through ten or more logic stages, each adding small time steps.

Fix: the level shifter gives both polarities, the phase generator merges each delay with its switch driver and shares one phase between S4b and the reference switches, and the time step is capped at 200 ns instead of 100 ns. A 4-cycle transient at tt then took 20 s with ngspice's default relative tolerance. The decks still use ``reltol=1e-4`` because the default stopped two whole-loop runs with "timestep too small" (see ``simulation_convergence.rst``), which costs about twice the time.
