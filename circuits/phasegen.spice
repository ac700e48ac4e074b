.subckt phasegen_inv VDD VSS IN OUT
* minimum devices, pmos doubled for equal edges
XMN OUT IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMP OUT IN VDD VDD sg13_hv_pmos w=0.6u l=0.45u
.ends phasegen_inv

.subckt phasegen_nor2 VDD VSS A B OUT
* series pmos four times the nmos width
XMNA OUT A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMNB OUT B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMPA n1 A VDD VDD sg13_hv_pmos w=1.2u l=0.45u
XMPB OUT B n1 VDD sg13_hv_pmos w=1.2u l=0.45u
.ends phasegen_nor2

.subckt phasegen_nor3 VDD VSS A B C OUT
* three pmos in series, six times the nmos width
XMNA OUT A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMNB OUT B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMNC OUT C VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMPA n1 A VDD VDD sg13_hv_pmos w=1.8u l=0.45u
XMPB n2 B n1 VDD sg13_hv_pmos w=1.8u l=0.45u
XMPC OUT C n2 VDD sg13_hv_pmos w=1.8u l=0.45u
.ends phasegen_nor3

.subckt phasegen_nor4 VDD VSS A B C D OUT
* four pmos in series, eight times the nmos width
XMNA OUT A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMNB OUT B VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMNC OUT C VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMND OUT D VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMPA n1 A VDD VDD sg13_hv_pmos w=2.4u l=0.45u
XMPB n2 B n1 VDD sg13_hv_pmos w=2.4u l=0.45u
XMPC n3 C n2 VDD sg13_hv_pmos w=2.4u l=0.45u
XMPD OUT D n3 VDD sg13_hv_pmos w=2.4u l=0.45u
.ends phasegen_nor4

* delayed rise: the long nmos discharges slow, so OUT rises late and falls at once
.subckt phasegen_rise VDD VSS IN OUT SLOW l=20u c=0.2p
* 0.3u x 20u sinks about 5 uA, 0.2 pF to mid-rail in 60 ns
XMN SLOW IN VSS VSS sg13_hv_nmos w=0.3u l={l}
XMP SLOW IN VDD VDD sg13_hv_pmos w=1u l=0.45u
XC SLOW VSS cap_cmim w={sqrt(c/1.5e-3)} l={sqrt(c/1.5e-3)}
XCW_in IN VSS cparasitic c=2f
* long channel limits crossover current on the slow ramp
XON OUT SLOW VSS VSS sg13_hv_nmos w=0.3u l=1u
XOP OUT SLOW VDD VDD sg13_hv_pmos w=0.6u l=1u
.ends phasegen_rise

* delayed fall: the long pmos recharges slow, so OUT falls late and rises at once
.subckt phasegen_fall VDD VSS IN OUT SLOW l=40u c=0.55p
* 0.3u x 40u sources about 0.9 uA, 0.55 pF to mid-rail in 1 us
XMN SLOW IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP SLOW IN VDD VDD sg13_hv_pmos w=0.3u l={l}
XC SLOW VSS cap_cmim w={sqrt(c/1.5e-3)} l={sqrt(c/1.5e-3)}
XON OUT SLOW VSS VSS sg13_hv_nmos w=0.3u l=1u
XOP OUT SLOW VDD VDD sg13_hv_pmos w=0.6u l=1u
.ends phasegen_fall

* switch drive: delayed close, immediate open, complement one gate later
.subckt phasegen_switch VDD VSS IN X XB l=20u c=0.2p
xdelay VDD VSS IN X slow phasegen_rise l={l} c={c}
xbar VDD VSS X XB phasegen_inv
.ends phasegen_switch

.subckt phasegen VDD VSS HOLD HOLDB SAMPLE SAMPLEB FORCEP FORCEPB FORCEN FORCENB R RB A AB B BB EO EOB FP FPB FN FNB M MB MC MCB

* request decode, anything but one valid request is hold
xdecs VDD VSS SAMPLEB HOLD FORCEP FORCEN sample_valid phasegen_nor4
xdecp VDD VSS FORCEPB HOLD SAMPLE FORCEN forcep_valid phasegen_nor4
xdecn VDD VSS FORCENB HOLD SAMPLE FORCEP forcen_valid phasegen_nor4
xforceb VDD VSS forcep_valid forcen_valid forceb phasegen_nor2
xforce VDD VSS forceb force phasegen_inv

* polarity held 1 us past the end of force, for the precharge
xheldp VDD VSS forcep_valid forcep_held forcep_slow phasegen_fall
xheldn VDD VSS forcen_valid forcen_held forcen_slow phasegen_fall
xheldpb VDD VSS forcep_held forcep_heldb phasegen_inv
xheldnb VDD VSS forcen_held forcen_heldb phasegen_inv
xheldb VDD VSS forcep_held forcen_held heldb phasegen_nor2
xprecharge VDD VSS heldb force precharge phasegen_nor2

* sample side: s_r opens, 200 ns later s4a, then the electrodes leave vout, then s4b and the references close
xsvb VDD VSS sample_valid sample_validb phasegen_inv
xsample VDD VSS sample_validb precharge sample_go phasegen_nor2
xsampleb VDD VSS sample_go sample_gob phasegen_inv
xsamplea VDD VSS sample_go sample_a sample_ab phasegen_rise l=20u c=0.7p
xsamplee VDD VSS sample_a sample_e sample_eb phasegen_rise

* switches, hold side closing in reverse order
xswr VDD VSS sample_gob R RB phasegen_switch l=20u c=0.4p
xswa VDD VSS sample_ab A AB phasegen_switch l=20u c=0.4p
xswb VDD VSS sample_e B BB phasegen_switch
xholde VDD VSS sample_e forcep_held forcen_held hold_e phasegen_nor3
xsweo VDD VSS hold_e EO EOB phasegen_switch

* force and precharge, the two polarities lock each other out
xfponly VDD VSS forcep_heldb forcen_held forcep_only phasegen_nor2
xfnonly VDD VSS forcen_heldb forcep_held forcen_only phasegen_nor2
xswfp VDD VSS forcep_only FP FPB phasegen_switch
xswfn VDD VSS forcen_only FN FNB phasegen_switch
xswm VDD VSS force M MB phasegen_switch
xswmc VDD VSS precharge MC MCB phasegen_switch

* wire loads
XCW_sample_valid sample_valid VSS cparasitic c=3f
XCW_forcep_valid forcep_valid VSS cparasitic c=3f
XCW_forcen_valid forcen_valid VSS cparasitic c=3f
XCW_forceb forceb VSS cparasitic c=3f
XCW_force force VSS cparasitic c=3f
XCW_forcep_held forcep_held VSS cparasitic c=3f
XCW_forcen_held forcen_held VSS cparasitic c=3f
XCW_forcep_slow forcep_slow VSS cparasitic c=3f
XCW_forcen_slow forcen_slow VSS cparasitic c=3f
XCW_forcep_heldb forcep_heldb VSS cparasitic c=3f
XCW_forcen_heldb forcen_heldb VSS cparasitic c=3f
XCW_heldb heldb VSS cparasitic c=3f
XCW_precharge precharge VSS cparasitic c=3f
XCW_sample_validb sample_validb VSS cparasitic c=3f
XCW_sample_go sample_go VSS cparasitic c=3f
XCW_sample_gob sample_gob VSS cparasitic c=3f
XCW_sample_a sample_a VSS cparasitic c=3f
XCW_sample_ab sample_ab VSS cparasitic c=3f
XCW_sample_e sample_e VSS cparasitic c=3f
XCW_sample_eb sample_eb VSS cparasitic c=3f
XCW_hold_e hold_e VSS cparasitic c=3f
XCW_forcep_only forcep_only VSS cparasitic c=3f
XCW_forcen_only forcen_only VSS cparasitic c=3f
.ends phasegen
