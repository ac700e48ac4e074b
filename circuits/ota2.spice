.subckt ota2 VDD VSS INP INN OUT IB

* bias
* gm/id 12 at l=4u: 61 nA/um, one 0.12 uA unit
XMPB IB IB VDD VDD sg13_hv_pmos w=2u l=4u
* three units for a 0.37 uA tail
XMPT ns IB VDD VDD sg13_hv_pmos w=2u l=4u m=3

* input pair
* Each side is two separate 10u x 4u units, 80 um2 a side for about 0.7 mV sigma.
* gm/id 20 at l=4u: 9.3 nA/um, 0.18 uA a side in 20u, gm 3.7 uS
XMI1A na INN ns ns sg13_hv_pmos w=10u l=4u
XMI1B na INN ns ns sg13_hv_pmos w=10u l=4u
XMI2A n1 INP ns ns sg13_hv_pmos w=10u l=4u
XMI2B n1 INP ns ns sg13_hv_pmos w=10u l=4u

* mirror load
* Each side is four 1.5u x 10u devices in series. The stack gives 60 um2 at gm/id near 10,
* so the mirror adds about 0.4 mV sigma where one weak-inversion device would add its whole
* threshold mismatch.
XML1A na na ma1 VSS sg13_hv_nmos w=1.5u l=10u
XML1B ma1 na ma2 VSS sg13_hv_nmos w=1.5u l=10u
XML1C ma2 na ma3 VSS sg13_hv_nmos w=1.5u l=10u
XML1D ma3 na VSS VSS sg13_hv_nmos w=1.5u l=10u
XML2A n1 na mb1 VSS sg13_hv_nmos w=1.5u l=10u
XML2B mb1 na mb2 VSS sg13_hv_nmos w=1.5u l=10u
XML2C mb2 na mb3 VSS sg13_hv_nmos w=1.5u l=10u
XML2D mb3 na VSS VSS sg13_hv_nmos w=1.5u l=10u

* output stage
* gm/id 18.7 at l=1u: 231 nA/um, 1.46 uA, gm 27 uS
XMO OUT n1 VSS VSS sg13_hv_nmos w=6u l=1u
* twelve units, 1.46 uA class A
XMPO OUT IB VDD VDD sg13_hv_pmos w=2u l=4u m=12

* miller compensation
* 220 kohm, near (1 + CL/Cc)/gm2, puts the zero on the output pole at 27 pF
XRZ n1 nz VSS rppd w=0.5u l=42u b=9
* 5 pF unit, gm1/Cc near 110 kHz
XCC nz OUT cap_cmim w=57.7u l=57.7u

* wire loads
XCW_ns ns VSS cparasitic c=10f
XCW_na na VSS cparasitic c=8f
XCW_n1 n1 VSS cparasitic c=10f
XCW_nz nz VSS cparasitic c=10f
XCW_ma1 ma1 VSS cparasitic c=3f
XCW_ma2 ma2 VSS cparasitic c=3f
XCW_ma3 ma3 VSS cparasitic c=3f
XCW_mb1 mb1 VSS cparasitic c=3f
XCW_mb2 mb2 VSS cparasitic c=3f
XCW_mb3 mb3 VSS cparasitic c=3f
.ends ota2
