Electrode below VSS at the end of the precharge
===============================================

With the ramp phase generator, the self-test bench at tt (both polarities, 2026-12-21) pulled the electrode that sits on VSS during FORCE to 0.089 V below VSS about 1 us after each FORCE ended, against 0.030 V with the previous phase generator. The ``selftest_electrodes`` row still passed.

Cause: EOB came straight from the gate that reads the slowly rising force hold, and fell over about 80 ns; EO followed one slow inverter later. The electrode on VDD therefore reached VOUT through the PMOS half of its switch some 30 ns before the NMOS half of the other switch closed. The first electrode's swing pulled PM down through its gap, OTA1 could not hold PM that fast, and the second, still floating electrode followed PM below VSS.

Fix: the gate's output drives EO through one inverter and EOB through a second, so both halves of each switch close within a few nanoseconds. The same run then gave 0.031 V, and the peak VOUT excursion in a frame fell from 159 mV to 45 mV.
