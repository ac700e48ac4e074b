.subckt bias VDD VSS IB1 IB2

* beta multiplier, K = 4
* gm/id 17 at l=4u: 63 nA/um, 0.24 uA in 4u
XMN1 vn vn VSS VSS sg13_hv_nmos w=4u l=4u
* four copies of XMN1 for ln(4) across the resistor
XMN2A vp vn nres VSS sg13_hv_nmos w=4u l=4u
XMN2B vp vn nres VSS sg13_hv_nmos w=4u l=4u
XMN2C vp vn nres VSS sg13_hv_nmos w=4u l=4u
XMN2D vp vn nres VSS sg13_hv_nmos w=4u l=4u
* gm/id 12 at l=4u: 61 nA/um, 0.24 uA in 4u
XMP3 vp vp VDD VDD sg13_hv_pmos w=4u l=4u
XMP4 vn vp VDD VDD sg13_hv_pmos w=4u l=4u
* 230 kohm: n UT ln 4 = 55 mV at 0.24 uA
XR1 nres VSS VSS rppd w=0.5u l=44u b=9

* start-up
* The diode stack holds xs high while the core is off, so the core-off state is no DC
* solution. Once the core runs XMS4 pulls xs low, and the stack alone draws 10 nA at tt
* and 35 nA at ff, 70 C, 3.6 V.
XMS1 s1 s1 VDD VDD sg13_hv_pmos w=0.3u l=10u
XMS2 s2 s2 s1 VDD sg13_hv_pmos w=0.3u l=10u
XMS3 xs xs s2 VDD sg13_hv_pmos w=0.3u l=10u
* a quarter of XMN1, 60 nA against the stack's 35 nA at most
XMS4 xs vn VSS VSS sg13_hv_nmos w=1u l=4u
* kick into the diode node while xs is high
XMS5 VDD xs vn VSS sg13_hv_nmos w=0.3u l=4u

* outputs
* half of XMN1: 0.12 uA into each amplifier's bias diode
XMO1 IB1 vn VSS VSS sg13_hv_nmos w=2u l=4u
XMO2 IB2 vn VSS VSS sg13_hv_nmos w=2u l=4u

* wire loads
XCW_vn vn VSS cparasitic c=8f
XCW_vp vp VSS cparasitic c=8f
XCW_nres nres VSS cparasitic c=5f
XCW_xs xs VSS cparasitic c=3f
XCW_s1 s1 VSS cparasitic c=2f
XCW_s2 s2 VSS cparasitic c=2f
.ends bias
