.subckt vdddet VDD VSS VDDD IB CLR GOOD

* Replica of the level shifters' clearing pull-down, weakened so that it trips
* above the lowest vddd at which they clear. It carries the bias current and
* pulls x low while vddd is present.
XMR1 x VDDD r1 VSS sg13_hv_nmos w=0.3u l=10u
XMR2 r1 VDDD VSS VSS sg13_hv_nmos w=0.3u l=10u
* narrow copy of the amplifiers' 2u x 4u bias diode, about 29 nA at tt
XMB x IB VDD VDD sg13_hv_pmos w=0.3u l=4u

* hysteresis: XMR2 is shorted while vddd is present, so a falling vddd trips lower
XMH r1 GOOD VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* supply good and the clear to the level shifters, long devices limit the crossover current
XMXN GOOD x VSS VSS sg13_hv_nmos w=0.3u l=2u
XMXP GOOD x VDD VDD sg13_hv_pmos w=0.3u l=2u
XMCN CLR GOOD VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMCP CLR GOOD VDD VDD sg13_hv_pmos w=0.6u l=0.45u

XCW_x x VSS cparasitic c=3f
XCW_r1 r1 VSS cparasitic c=1f
.ends vdddet
