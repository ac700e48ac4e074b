.subckt phasegen VDD VSS HOLD HOLDB SAMPLE SAMPLEB FORCEP FORCEPB FORCEN FORCENB R RB A AB B BB EO EOB FP FPB FN FNB M MB MC MCB

* Each delay is a slow node read at set thresholds, so that the order of the switches
* reverses by itself when the request ends. Every gate is an inverter or a nand.

* sample decode
* four 0.3u/2u in series sink about 12 uA, 25 fF of gates falls 1.65 V in 4 ns
XSN1 sample_b SAMPLE s1 VSS sg13_hv_nmos w=0.3u l=2u
XSN2 s1 HOLDB s2 VSS sg13_hv_nmos w=0.3u l=2u
XSN3 s2 FORCEPB s3 VSS sg13_hv_nmos w=0.3u l=2u
XSN4 s3 FORCENB VSS VSS sg13_hv_nmos w=0.3u l=2u
* 7.4 uA each, 25 fF back up within 11 ns
XSP1 sample_b SAMPLE VDD VDD sg13_hv_pmos w=0.3u l=4u
XSP2 sample_b HOLDB VDD VDD sg13_hv_pmos w=0.3u l=4u
XSP3 sample_b FORCEPB VDD VDD sg13_hv_pmos w=0.3u l=4u
XSP4 sample_b FORCENB VDD VDD sg13_hv_pmos w=0.3u l=4u

* s4a delay: 3 uA lifts 0.34 pF and 0.09 pF of gates to the ramp stage's 1.34 V in 190 ns
XDP delay sample_b VDD VDD sg13_hv_pmos w=0.3u l=10u
* 46 uA empties it within 15 ns when the sample ends
XDN delay sample_b VSS VSS sg13_hv_nmos w=0.3u l=2u
XDC delay VSS cap_cmim w=15u l=15u

* Ramp that the later switches read in turn. Its gate rises slowly, so its 0.54 pF falls
* 0.95 V to S4a's threshold in 80 ns at about 6.5 uA, a quarter of XQN's 25 uA.
XQN ramp delay VSS VSS sg13_hv_nmos w=0.3u l=4u
* 8.9 uA lifts 0.54 pF 0.8 V from S4b's threshold to EO's in 48 ns
XQP ramp delay VDD VDD sg13_hv_pmos w=0.6u l=6u
XQC ramp VSS cap_cmim w=18u l=18u

* ramp thresholds, highest first
* s4a at 2.35 V, the pmos 100 times the nmos's W/L
XAP AB ramp VDD VDD sg13_hv_pmos w=3u l=1u
XAN AB ramp VSS VSS sg13_hv_nmos w=0.3u l=10u
* electrodes off VOUT while the ramp is below 1.5 V, a force is requested or a force hold
* is below 1.49 V; the ramp and hold inputs set these thresholds, the others only pass
XEP1 eo_free ramp VDD VDD sg13_hv_pmos w=0.3u l=2u
XEP2 eo_free hold_p VDD VDD sg13_hv_pmos w=1u l=1u
XEP3 eo_free hold_n VDD VDD sg13_hv_pmos w=1u l=1u
XEP4 eo_free decode_p VDD VDD sg13_hv_pmos w=0.3u l=1u
XEP5 eo_free decode_n VDD VDD sg13_hv_pmos w=0.3u l=1u
XEN1 eo_free ramp e1 VSS sg13_hv_nmos w=0.3u l=4u
XEN2 e1 hold_p e2 VSS sg13_hv_nmos w=1u l=0.45u
XEN3 e2 hold_n e3 VSS sg13_hv_nmos w=1u l=0.45u
XEN4 e3 decode_p e4 VSS sg13_hv_nmos w=1u l=0.45u
XEN5 e4 decode_n VSS VSS sg13_hv_nmos w=1u l=0.45u
* s4b and the references at 0.71 V, the nmos 67 times the pmos's W/L
XBP B ramp VDD VDD sg13_hv_pmos w=0.3u l=10u
XBN B ramp VSS VSS sg13_hv_nmos w=2u l=1u

* s_r opens with the request and closes only after s4a
XRP1 RB sample_b VDD VDD sg13_hv_pmos w=0.6u l=4u
XRP2 RB A VDD VDD sg13_hv_pmos w=0.6u l=4u
XRN1 RB sample_b r1 VSS sg13_hv_nmos w=0.6u l=4u
XRN2 r1 A VSS VSS sg13_hv_nmos w=0.6u l=4u

* Complements. Long devices give 40 fF edges of about 10 ns, as slow as the switches
* allow, except EO and EOB: both halves of the electrode switches must close within a
* few ns of each other, or an electrode on a rail is pushed past it through PM.
XRBP R RB VDD VDD sg13_hv_pmos w=0.6u l=4u
XRBN R RB VSS VSS sg13_hv_nmos w=0.3u l=4u
XABP A AB VDD VDD sg13_hv_pmos w=0.6u l=4u
XABN A AB VSS VSS sg13_hv_nmos w=0.3u l=4u
XEOP EO eo_free VDD VDD sg13_hv_pmos w=0.6u l=1u
XEON EO eo_free VSS VSS sg13_hv_nmos w=0.3u l=1u
XEBP EOB EO VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XEBN EOB EO VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XBBP BB B VDD VDD sg13_hv_pmos w=0.6u l=4u
XBBN BB B VSS VSS sg13_hv_nmos w=0.3u l=4u

* force decodes, as the sample's
XPN1 decode_p FORCEP p1 VSS sg13_hv_nmos w=0.3u l=2u
XPN2 p1 HOLDB p2 VSS sg13_hv_nmos w=0.3u l=2u
XPN3 p2 SAMPLEB p3 VSS sg13_hv_nmos w=0.3u l=2u
XPN4 p3 FORCENB VSS VSS sg13_hv_nmos w=0.3u l=2u
XNN1 decode_n FORCEN n1 VSS sg13_hv_nmos w=0.3u l=2u
XNN2 n1 HOLDB n2 VSS sg13_hv_nmos w=0.3u l=2u
XNN3 n2 SAMPLEB n3 VSS sg13_hv_nmos w=0.3u l=2u
XNN4 n3 FORCEPB VSS VSS sg13_hv_nmos w=0.3u l=2u
* Two of these lift 0.24 pF at 25 mV/ns when a force ends, so S_M opens at 1.3 V and
* S_MC closes at 2.4 V, 45 ns later.
XPP1 decode_p FORCEP VDD VDD sg13_hv_pmos w=0.3u l=10u
XPP2 decode_p HOLDB VDD VDD sg13_hv_pmos w=0.3u l=10u
XPP3 decode_p SAMPLEB VDD VDD sg13_hv_pmos w=0.3u l=10u
XPP4 decode_p FORCENB VDD VDD sg13_hv_pmos w=0.3u l=10u
XNP1 decode_n FORCEN VDD VDD sg13_hv_pmos w=0.3u l=10u
XNP2 decode_n HOLDB VDD VDD sg13_hv_pmos w=0.3u l=10u
XNP3 decode_n SAMPLEB VDD VDD sg13_hv_pmos w=0.3u l=10u
XNP4 decode_n FORCEPB VDD VDD sg13_hv_pmos w=0.3u l=10u
XPC decode_p VSS cap_cmim w=12u l=12u
XNC decode_n VSS cap_cmim w=12u l=12u

* force holds, low for the force and the precharge after it
XPVP valid_p decode_p VDD VDD sg13_hv_pmos w=0.6u l=1u
XPVN valid_p decode_p VSS VSS sg13_hv_nmos w=0.3u l=1u
XNVP valid_n decode_n VDD VDD sg13_hv_pmos w=0.6u l=1u
XNVN valid_n decode_n VSS VSS sg13_hv_nmos w=0.3u l=1u
* 18 uA takes 2.05 pF down 2.1 V to FP's threshold in 240 ns
XPHN hold_p valid_p VSS VSS sg13_hv_nmos w=0.6u l=10u
XNHN hold_n valid_n VSS VSS sg13_hv_nmos w=0.6u l=10u
* 3 uA lifts 2.05 pF to EO's 1.49 V in 1 us, the precharge
XPHP hold_p valid_p VDD VDD sg13_hv_pmos w=0.3u l=10u
XNHP hold_n valid_n VDD VDD sg13_hv_pmos w=0.3u l=10u
XPHC hold_p VSS cap_cmim w=37u l=37u
XNHC hold_n VSS cap_cmim w=37u l=37u
* lock-out: 117 uA holds the other polarity's hold up against its 18 uA
XPHL hold_p hold_n VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XNHL hold_n hold_p VDD VDD sg13_hv_pmos w=0.6u l=0.45u

* Force switches at 1.17 V on the hold, 0.32 V below EO's threshold: FP closes 36 ns
* after the falling hold passes EO's threshold (8.8 mV/ns) and opens 220 ns before EO
* closes on the rising hold (1.45 mV/ns).
XFPP FP hold_p VDD VDD sg13_hv_pmos w=0.6u l=1u
XFPN FP hold_p VSS VSS sg13_hv_nmos w=1u l=1u
XFBP FPB FP VDD VDD sg13_hv_pmos w=0.6u l=1u
XFBN FPB FP VSS VSS sg13_hv_nmos w=0.3u l=1u
XFNP FN hold_n VDD VDD sg13_hv_pmos w=0.6u l=1u
XFNN FN hold_n VSS VSS sg13_hv_nmos w=1u l=1u
XFNBP FNB FN VDD VDD sg13_hv_pmos w=0.6u l=1u
XFNBN FNB FN VSS VSS sg13_hv_nmos w=0.3u l=1u

* S_M takes its gate from the closed force switch while the force is requested, so PM
* moves only once an electrode is held on each rail.
XMP1 M decode_p FP VDD sg13_hv_pmos w=0.3u l=1u
XMP2 M decode_n FN VDD sg13_hv_pmos w=0.3u l=1u
XMN1 M decode_p m1 VSS sg13_hv_nmos w=0.3u l=0.45u
XMN2 m1 decode_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* strong S_M: 9.6 uA takes 1.01 pF down 2 V to the sampler's inverter in 210 ns
XMBN MB M VSS VSS sg13_hv_nmos w=0.3u l=10u
* and 195 uA lifts it again within 11 ns, before S_MC closes
XMBP MB M VDD VDD sg13_hv_pmos w=1u l=0.45u
XMBC MB VSS cap_cmim w=26u l=26u

* precharge: a hold without a force or a sample
XCP1 MCB EOB VDD VDD sg13_hv_pmos w=0.3u l=1u
XCP2 MCB R VDD VDD sg13_hv_pmos w=0.3u l=1u
XCP3 MCB decode_p VDD VDD sg13_hv_pmos w=1u l=0.45u
XCP4 MCB decode_n VDD VDD sg13_hv_pmos w=1u l=0.45u
XCN1 MCB decode_p c1 VSS sg13_hv_nmos w=0.3u l=2u
XCN2 c1 decode_n c2 VSS sg13_hv_nmos w=0.3u l=2u
XCN3 c2 EOB c3 VSS sg13_hv_nmos w=1u l=0.45u
XCN4 c3 R VSS VSS sg13_hv_nmos w=1u l=0.45u
XMCP MC MCB VDD VDD sg13_hv_pmos w=0.6u l=1u
XMCN MC MCB VSS VSS sg13_hv_nmos w=0.3u l=1u

* wire loads
XCW_sample_b sample_b VSS cparasitic c=3f
XCW_s1 s1 VSS cparasitic c=0.5f
XCW_s2 s2 VSS cparasitic c=0.5f
XCW_s3 s3 VSS cparasitic c=0.5f
XCW_delay delay VSS cparasitic c=2f
XCW_ramp ramp VSS cparasitic c=5f
XCW_eo_free eo_free VSS cparasitic c=2f
XCW_e1 e1 VSS cparasitic c=0.5f
XCW_e2 e2 VSS cparasitic c=0.5f
XCW_e3 e3 VSS cparasitic c=0.5f
XCW_e4 e4 VSS cparasitic c=0.5f
XCW_r1 r1 VSS cparasitic c=0.5f
XCW_decode_p decode_p VSS cparasitic c=5f
XCW_decode_n decode_n VSS cparasitic c=5f
XCW_p1 p1 VSS cparasitic c=0.5f
XCW_p2 p2 VSS cparasitic c=0.5f
XCW_p3 p3 VSS cparasitic c=0.5f
XCW_n1 n1 VSS cparasitic c=0.5f
XCW_n2 n2 VSS cparasitic c=0.5f
XCW_n3 n3 VSS cparasitic c=0.5f
XCW_valid_p valid_p VSS cparasitic c=2f
XCW_valid_n valid_n VSS cparasitic c=2f
XCW_hold_p hold_p VSS cparasitic c=5f
XCW_hold_n hold_n VSS cparasitic c=5f
XCW_m1 m1 VSS cparasitic c=0.5f
XCW_c1 c1 VSS cparasitic c=0.5f
XCW_c2 c2 VSS cparasitic c=0.5f
XCW_c3 c3 VSS cparasitic c=0.5f
.ends phasegen
