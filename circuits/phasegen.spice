* Every gate is an inverter or a nand. Series pmos with different gates stopped the
* simulator at the sample edge (impact ionisation of the stacked devices).

.subckt phasegen_inv VDD VSS IN OUT
* minimum devices, pmos doubled for equal edges
XMN OUT IN VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMP OUT IN VDD VDD sg13_hv_pmos w=0.6u l=0.45u
.ends phasegen_inv

.subckt phasegen_nand2 VDD VSS A B OUT
XMNA n1 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMNB OUT B n1 VSS sg13_hv_nmos w=0.6u l=0.45u
XMPA OUT A VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPB OUT B VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XCW_n1 n1 VSS cparasitic c=0.5f
.ends phasegen_nand2

.subckt phasegen_nand4 VDD VSS A B C D OUT
XMNA n1 A VSS VSS sg13_hv_nmos w=1.2u l=0.45u
XMNB n2 B n1 VSS sg13_hv_nmos w=1.2u l=0.45u
XMNC n3 C n2 VSS sg13_hv_nmos w=1.2u l=0.45u
XMND OUT D n3 VSS sg13_hv_nmos w=1.2u l=0.45u
XMPA OUT A VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPB OUT B VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPC OUT C VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPD OUT D VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XCW_n1 n1 VSS cparasitic c=0.5f
XCW_n2 n2 VSS cparasitic c=0.5f
XCW_n3 n3 VSS cparasitic c=0.5f
.ends phasegen_nand4

.subckt phasegen_nand5 VDD VSS A B C D E OUT
XMNA n1 A VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XMNB n2 B n1 VSS sg13_hv_nmos w=1.5u l=0.45u
XMNC n3 C n2 VSS sg13_hv_nmos w=1.5u l=0.45u
XMND n4 D n3 VSS sg13_hv_nmos w=1.5u l=0.45u
XMNE OUT E n4 VSS sg13_hv_nmos w=1.5u l=0.45u
XMPA OUT A VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPB OUT B VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPC OUT C VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPD OUT D VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMPE OUT E VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XCW_n1 n1 VSS cparasitic c=0.5f
XCW_n2 n2 VSS cparasitic c=0.5f
XCW_n3 n3 VSS cparasitic c=0.5f
XCW_n4 n4 VSS cparasitic c=0.5f
.ends phasegen_nand5

* Delayed and: the long nmos stack discharges SLOW, so OUT rises late and falls at
* once. SLOW itself is the slow complement and may drive another delay's input.
.subckt phasegen_delay VDD VSS IN OUT SLOW c=0.4p
* 0.3u x 10u sinks about 10 uA, 0.4 pF to mid-rail in 70 ns
XMN SLOW IN VSS VSS sg13_hv_nmos w=0.3u l=10u
XMP SLOW IN VDD VDD sg13_hv_pmos w=1u l=0.45u
XC SLOW VSS cap_cmim w={sqrt(c/1.5e-3)} l={sqrt(c/1.5e-3)}
XCW_in IN VSS cparasitic c=2f
* long channel limits crossover current on the slow ramp
XON OUT SLOW VSS VSS sg13_hv_nmos w=0.3u l=1u
XOP OUT SLOW VDD VDD sg13_hv_pmos w=0.6u l=1u
.ends phasegen_delay

.subckt phasegen_delay2 VDD VSS A B OUT SLOW c=0.2p
* two 10u devices in series sink about 5 uA, 0.2 pF to mid-rail in 70 ns
XMNA n1 A VSS VSS sg13_hv_nmos w=0.3u l=10u
XMNB SLOW B n1 VSS sg13_hv_nmos w=0.3u l=10u
XMPA SLOW A VDD VDD sg13_hv_pmos w=1u l=0.45u
XMPB SLOW B VDD VDD sg13_hv_pmos w=1u l=0.45u
XC SLOW VSS cap_cmim w={sqrt(c/1.5e-3)} l={sqrt(c/1.5e-3)}
XCW_n1 n1 VSS cparasitic c=1f
XON OUT SLOW VSS VSS sg13_hv_nmos w=0.3u l=1u
XOP OUT SLOW VDD VDD sg13_hv_pmos w=0.6u l=1u
.ends phasegen_delay2

.subckt phasegen_delay3 VDD VSS A B C OUT SLOW c=0.13p
* three 10u devices in series sink about 3.3 uA, 0.13 pF to mid-rail in 70 ns
XMNA n1 A VSS VSS sg13_hv_nmos w=0.3u l=10u
XMNB n2 B n1 VSS sg13_hv_nmos w=0.3u l=10u
XMNC SLOW C n2 VSS sg13_hv_nmos w=0.3u l=10u
XMPA SLOW A VDD VDD sg13_hv_pmos w=1u l=0.45u
XMPB SLOW B VDD VDD sg13_hv_pmos w=1u l=0.45u
XMPC SLOW C VDD VDD sg13_hv_pmos w=1u l=0.45u
XC SLOW VSS cap_cmim w={sqrt(c/1.5e-3)} l={sqrt(c/1.5e-3)}
XCW_n1 n1 VSS cparasitic c=1f
XCW_n2 n2 VSS cparasitic c=1f
XON OUT SLOW VSS VSS sg13_hv_nmos w=0.3u l=1u
XOP OUT SLOW VDD VDD sg13_hv_pmos w=0.6u l=1u
.ends phasegen_delay3

* held request: OUT rises about 1 us after IN and falls at once
.subckt phasegen_hold VDD VSS IN OUT SLOW
* four 10u devices in series sink about 2.5 uA, 1.8 pF to mid-rail in 1.2 us
XMNA n1 IN VSS VSS sg13_hv_nmos w=0.3u l=10u
XMNB n2 IN n1 VSS sg13_hv_nmos w=0.3u l=10u
XMNC n3 IN n2 VSS sg13_hv_nmos w=0.3u l=10u
XMND SLOW IN n3 VSS sg13_hv_nmos w=0.3u l=10u
XMP SLOW IN VDD VDD sg13_hv_pmos w=1u l=0.45u
XC SLOW VSS cap_cmim w=34.6u l=34.6u
XCW_n1 n1 VSS cparasitic c=1f
XCW_n2 n2 VSS cparasitic c=1f
XCW_n3 n3 VSS cparasitic c=1f
XON OUT SLOW VSS VSS sg13_hv_nmos w=0.3u l=1u
XOP OUT SLOW VDD VDD sg13_hv_pmos w=0.6u l=1u
.ends phasegen_hold

* switch drive: delayed close, immediate open, complement one gate later
.subckt phasegen_switch VDD VSS IN X XB c=0.4p
xdelay VDD VSS IN X slow phasegen_delay c={c}
xbar VDD VSS X XB phasegen_inv
.ends phasegen_switch

.subckt phasegen_switch2 VDD VSS A B X XB c=0.2p
xdelay VDD VSS A B X slow phasegen_delay2 c={c}
xbar VDD VSS X XB phasegen_inv
.ends phasegen_switch2

.subckt phasegen_switch3 VDD VSS A B C X XB c=0.13p
xdelay VDD VSS A B C X slow phasegen_delay3 c={c}
xbar VDD VSS X XB phasegen_inv
.ends phasegen_switch3

.subckt phasegen VDD VSS HOLD HOLDB SAMPLE SAMPLEB FORCEP FORCEPB FORCEN FORCENB R RB A AB B BB EO EOB FP FPB FN FNB M MB MC MCB

* request decode, anything but one valid request is hold
xdecs VDD VSS SAMPLE HOLDB FORCEPB FORCENB heldb sample_gob phasegen_nand5
xdecp VDD VSS FORCEP HOLDB SAMPLEB FORCENB forcep_validb phasegen_nand4
xdecn VDD VSS FORCEN HOLDB SAMPLEB FORCEPB forcen_validb phasegen_nand4
xforce VDD VSS forcep_validb forcen_validb force phasegen_nand2

* polarity held 1 us past the end of force, for the precharge
xheldp VDD VSS forcep_validb forcep_heldb forcep_slow phasegen_hold
xheldn VDD VSS forcen_validb forcen_heldb forcen_slow phasegen_hold
xheldpi VDD VSS forcep_heldb forcep_held phasegen_inv
xheldni VDD VSS forcen_heldb forcen_held phasegen_inv
xheld VDD VSS forcep_heldb forcen_heldb held phasegen_nand2
xheldb VDD VSS held heldb phasegen_inv

* Sample side: s_r opens, about 270 ns later s4a, then the electrodes leave vout, then s4b
* and the references close. EO takes the slow node of the last stage, so the
* electrodes leave early in its ramp, ahead of s4b.
xsample VDD VSS sample_gob sample_go phasegen_inv
xsamplea VDD VSS sample_go sample_a sample_aslow phasegen_delay c=1.4p
xsampleab VDD VSS sample_a sample_ab phasegen_inv
xsamplee VDD VSS sample_a sample_e sample_eb phasegen_delay c=0.8p

* switches, hold side closing in reverse order
xswr VDD VSS sample_gob R RB phasegen_switch c=0.8p
xswa VDD VSS sample_ab A AB phasegen_switch c=0.8p
xswb VDD VSS sample_e B BB phasegen_switch c=0.2p
xsweo VDD VSS sample_eb heldb EO EOB phasegen_switch2

* force and precharge, the two polarities lock each other out
xswfp VDD VSS forcep_held forcen_heldb FP FPB phasegen_switch2
xswfn VDD VSS forcen_held forcep_heldb FN FNB phasegen_switch2
* s_m is a single nmos, so its complement is the slow node
xswm VDD VSS force M MB phasegen_delay
xswmc VDD VSS held forcep_validb forcen_validb MC MCB phasegen_switch3

* wire loads
XCW_sample_gob sample_gob VSS cparasitic c=3f
XCW_forcep_validb forcep_validb VSS cparasitic c=3f
XCW_forcen_validb forcen_validb VSS cparasitic c=3f
XCW_force force VSS cparasitic c=3f
XCW_forcep_heldb forcep_heldb VSS cparasitic c=3f
XCW_forcen_heldb forcen_heldb VSS cparasitic c=3f
XCW_forcep_held forcep_held VSS cparasitic c=3f
XCW_forcen_held forcen_held VSS cparasitic c=3f
XCW_forcep_slow forcep_slow VSS cparasitic c=3f
XCW_forcen_slow forcen_slow VSS cparasitic c=3f
XCW_held held VSS cparasitic c=3f
XCW_heldb heldb VSS cparasitic c=3f
XCW_sample_go sample_go VSS cparasitic c=3f
XCW_sample_a sample_a VSS cparasitic c=3f
XCW_sample_aslow sample_aslow VSS cparasitic c=3f
XCW_sample_ab sample_ab VSS cparasitic c=3f
XCW_sample_e sample_e VSS cparasitic c=3f
XCW_sample_eb sample_eb VSS cparasitic c=3f
.ends phasegen
