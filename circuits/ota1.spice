.subckt ota1 VDD VSS INP INN OUT IB
xcore VDD VSS INP INN OUT IB ns fl fr pg pl pr vbn vbnc vbpc nc nd pc ota1_core

* wire loads
XCW_ns ns VSS cparasitic c=10f
XCW_fl fl VSS cparasitic c=8f
XCW_fr fr VSS cparasitic c=8f
XCW_pg pg VSS cparasitic c=8f
XCW_pl pl VSS cparasitic c=5f
XCW_pr pr VSS cparasitic c=5f
XCW_vbn vbn VSS cparasitic c=10f
XCW_vbnc vbnc VSS cparasitic c=10f
XCW_vbpc vbpc VSS cparasitic c=10f
XCW_nc nc VSS cparasitic c=3f
XCW_nd nd VSS cparasitic c=3f
XCW_pc pc VSS cparasitic c=3f
.ends ota1

* the devices alone, which the drawn sampler uses
.subckt ota1_core VDD VSS INP INN OUT IB ns fl fr pg pl pr vbn vbnc vbpc nc nd pc

* bias
* gm/id 12 at l=4u: 61 nA/um, one 0.12 uA unit
XMPB IB IB VDD VDD sg13_hv_pmos w=2u l=4u
* ten units for a 1.22 uA tail
XMPT ns IB VDD VDD sg13_hv_pmos w=2u l=4u m=10
* one unit each to the vbn and vbnc branches
XMPN vbn IB VDD VDD sg13_hv_pmos w=2u l=4u
XMPC vbnc IB VDD VDD sg13_hv_pmos w=2u l=4u
* one unit of XMN1
XMNN vbn vbn VSS VSS sg13_hv_nmos w=1u l=8u
* XMN3 density, gm/id 18
XMNC1 vbnc vbnc nc VSS sg13_hv_nmos w=1u l=2u
* long devices in triode set about 0.3 V across XMN1 and XMN2
XMNC2 nc vbnc nd VSS sg13_hv_nmos w=0.3u l=10u
XMNC3 nd vbnc VSS VSS sg13_hv_nmos w=0.3u l=10u
* one unit of XMNN
XMNP vbpc vbn VSS VSS sg13_hv_nmos w=1u l=8u
* XMP7 density, gm/id 19
XMPP1 vbpc vbpc pc VDD sg13_hv_pmos w=2u l=1u
* long device in triode sets about 0.3 V across XMP5 and XMP6
XMPP2 pc vbpc VDD VDD sg13_hv_pmos w=0.3u l=10u

* input pair
* Each side is four separate 6u units for the ABBA/BAAB common-centroid array.
* gm/id 21.5 at l=1u: 25.4 nA/um, 0.61 uA a side in 24u, gm 13 uS
XMI1A fl INP ns ns sg13_hv_pmos w=6u l=1u
XMI1B fl INP ns ns sg13_hv_pmos w=6u l=1u
XMI1C fl INP ns ns sg13_hv_pmos w=6u l=1u
XMI1D fl INP ns ns sg13_hv_pmos w=6u l=1u
XMI2A fr INN ns ns sg13_hv_pmos w=6u l=1u
XMI2B fr INN ns ns sg13_hv_pmos w=6u l=1u
XMI2C fr INN ns ns sg13_hv_pmos w=6u l=1u
XMI2D fr INN ns ns sg13_hv_pmos w=6u l=1u

* folded cascode
* gm/id 10.5 at l=8u: 120 nA/um, 1.08 uA in nine units, low gm for noise
XMN1 fl vbn VSS VSS sg13_hv_nmos w=1u l=8u m=9
XMN2 fr vbn VSS VSS sg13_hv_nmos w=1u l=8u m=9
* gm/id 18.4 at l=2u: 119 nA/um, 0.48 uA, gm/gds 270
XMN3 pg vbnc fl VSS sg13_hv_nmos w=4u l=2u
XMN4 OUT vbnc fr VSS sg13_hv_nmos w=4u l=2u
* gm/id 18.4 at l=1u: 59 nA/um, 0.48 uA, gm/gds 1070
XMP7 pg vbpc pl VDD sg13_hv_pmos w=8u l=1u
XMP8 OUT vbpc pr VDD sg13_hv_pmos w=8u l=1u
* gm/id 10.2 at l=4u: 95 nA/um, 0.48 uA, low gm for noise
XMP5 pl pg VDD VDD sg13_hv_pmos w=5u l=4u
XMP6 pr pg VDD VDD sg13_hv_pmos w=5u l=4u
.ends ota1_core
