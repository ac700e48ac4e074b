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
* The kick device holds xs low until the core conducts. XMS1 then charges xs to VDD and
* both devices carry no current, so the start-up draws nothing once the reference runs.
* 30 nA mirror of XMP3 charges xs in a few us
XMS1 xs vp VDD VDD sg13_hv_pmos w=0.5u l=4u
* kick into the diode node while xs is low
XMS2 vn xs VDD VDD sg13_hv_pmos w=0.5u l=2u
* 0.1 pF keeps xs at VSS during the supply ramp
XCS xs VSS cap_cmim w=8u l=8u

* outputs
* half of XMN1: 0.12 uA into each amplifier's bias diode
XMO1 IB1 vn VSS VSS sg13_hv_nmos w=2u l=4u
XMO2 IB2 vn VSS VSS sg13_hv_nmos w=2u l=4u

* wire loads
XCW_vn vn VSS cparasitic c=8f
XCW_vp vp VSS cparasitic c=8f
XCW_nres nres VSS cparasitic c=5f
XCW_xs xs VSS cparasitic c=3f
.ends bias
