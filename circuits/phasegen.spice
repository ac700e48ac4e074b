.subckt phasegen VDD VSS HOLD HOLDB SAMPLE SAMPLEB FORCEP FORCEPB FORCEN FORCENB R RB A AB B BB EO EOB FP FPB FN FNB M MB MC MCB

* sample decode
XSN1 sample_b SAMPLE s1 VSS sg13_hv_nmos w=0.3u l=2u
XSN2 s1 HOLDB s2 VSS sg13_hv_nmos w=0.3u l=2u
XSN3 s2 FORCEPB s3 VSS sg13_hv_nmos w=0.3u l=2u
XSN4 s3 FORCENB VSS VSS sg13_hv_nmos w=0.3u l=2u
XSP1 sample_b SAMPLE VDD VDD sg13_hv_pmos w=0.3u l=4u
XSP2 sample_b HOLDB VDD VDD sg13_hv_pmos w=0.3u l=4u
XSP3 sample_b FORCEPB VDD VDD sg13_hv_pmos w=0.3u l=4u
XSP4 sample_b FORCENB VDD VDD sg13_hv_pmos w=0.3u l=4u

* s4a delay, then a ramp that the later switches read in turn
XDP delay sample_b VDD VDD sg13_hv_pmos w=0.3u l=10u
XDN delay sample_b VSS VSS sg13_hv_nmos w=0.3u l=2u
XDC delay VSS cap_cmim w=15u l=15u
XQP ramp delay VDD VDD sg13_hv_pmos w=0.6u l=6u
XQN ramp delay VSS VSS sg13_hv_nmos w=0.3u l=4u
XQC ramp VSS cap_cmim w=18u l=18u

* ramp thresholds, highest first: s4a, electrodes off vout, s4b and references
XAP AB ramp VDD VDD sg13_hv_pmos w=3u l=1u
XAN AB ramp VSS VSS sg13_hv_nmos w=0.3u l=10u
XEP1 EOB ramp VDD VDD sg13_hv_pmos w=0.3u l=2u
XEP2 EOB hold_p VDD VDD sg13_hv_pmos w=1u l=1u
XEP3 EOB hold_n VDD VDD sg13_hv_pmos w=1u l=1u
XEP4 EOB decode_p VDD VDD sg13_hv_pmos w=0.3u l=1u
XEP5 EOB decode_n VDD VDD sg13_hv_pmos w=0.3u l=1u
XEN1 EOB ramp e1 VSS sg13_hv_nmos w=0.3u l=4u
XEN2 e1 hold_p e2 VSS sg13_hv_nmos w=1u l=0.45u
XEN3 e2 hold_n e3 VSS sg13_hv_nmos w=1u l=0.45u
XEN4 e3 decode_p e4 VSS sg13_hv_nmos w=1u l=0.45u
XEN5 e4 decode_n VSS VSS sg13_hv_nmos w=1u l=0.45u
XBP B ramp VDD VDD sg13_hv_pmos w=0.3u l=10u
XBN B ramp VSS VSS sg13_hv_nmos w=2u l=1u

* s_r opens with the request and closes after s4a
XRP1 RB sample_b VDD VDD sg13_hv_pmos w=0.6u l=4u
XRP2 RB A VDD VDD sg13_hv_pmos w=0.6u l=4u
XRN1 RB sample_b r1 VSS sg13_hv_nmos w=0.6u l=4u
XRN2 r1 A VSS VSS sg13_hv_nmos w=0.6u l=4u

* complements
XRBP R RB VDD VDD sg13_hv_pmos w=0.6u l=4u
XRBN R RB VSS VSS sg13_hv_nmos w=0.3u l=4u
XABP A AB VDD VDD sg13_hv_pmos w=0.6u l=4u
XABN A AB VSS VSS sg13_hv_nmos w=0.3u l=4u
XEOP EO EOB VDD VDD sg13_hv_pmos w=0.6u l=4u
XEON EO EOB VSS VSS sg13_hv_nmos w=0.3u l=4u
XBBP BB B VDD VDD sg13_hv_pmos w=0.6u l=4u
XBBN BB B VSS VSS sg13_hv_nmos w=0.3u l=4u

* force decodes
XPN1 decode_p FORCEP p1 VSS sg13_hv_nmos w=0.3u l=2u
XPN2 p1 HOLDB p2 VSS sg13_hv_nmos w=0.3u l=2u
XPN3 p2 SAMPLEB p3 VSS sg13_hv_nmos w=0.3u l=2u
XPN4 p3 FORCENB VSS VSS sg13_hv_nmos w=0.3u l=2u
XPP1 decode_p FORCEP VDD VDD sg13_hv_pmos w=0.3u l=10u
XPP2 decode_p HOLDB VDD VDD sg13_hv_pmos w=0.3u l=10u
XPP3 decode_p SAMPLEB VDD VDD sg13_hv_pmos w=0.3u l=10u
XPP4 decode_p FORCENB VDD VDD sg13_hv_pmos w=0.3u l=10u
XNN1 decode_n FORCEN n1 VSS sg13_hv_nmos w=0.3u l=2u
XNN2 n1 HOLDB n2 VSS sg13_hv_nmos w=0.3u l=2u
XNN3 n2 SAMPLEB n3 VSS sg13_hv_nmos w=0.3u l=2u
XNN4 n3 FORCEPB VSS VSS sg13_hv_nmos w=0.3u l=2u
XNP1 decode_n FORCEN VDD VDD sg13_hv_pmos w=0.3u l=10u
XNP2 decode_n HOLDB VDD VDD sg13_hv_pmos w=0.3u l=10u
XNP3 decode_n SAMPLEB VDD VDD sg13_hv_pmos w=0.3u l=10u
XNP4 decode_n FORCEPB VDD VDD sg13_hv_pmos w=0.3u l=10u
XPC decode_p VSS cap_cmim w=12u l=12u
XNC decode_n VSS cap_cmim w=12u l=12u

* each polarity held low for the precharge, the other polarity's hold pulls it back up
XPVP valid_p decode_p VDD VDD sg13_hv_pmos w=0.6u l=1u
XPVN valid_p decode_p VSS VSS sg13_hv_nmos w=0.3u l=1u
XPHN hold_p valid_p VSS VSS sg13_hv_nmos w=0.6u l=10u
XPHP hold_p valid_p VDD VDD sg13_hv_pmos w=0.3u l=10u
XPHL hold_p hold_n VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XPHC hold_p VSS cap_cmim w=34u l=34u
XNVP valid_n decode_n VDD VDD sg13_hv_pmos w=0.6u l=1u
XNVN valid_n decode_n VSS VSS sg13_hv_nmos w=0.3u l=1u
XNHN hold_n valid_n VSS VSS sg13_hv_nmos w=0.6u l=10u
XNHP hold_n valid_n VDD VDD sg13_hv_pmos w=0.3u l=10u
XNHL hold_n hold_p VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XNHC hold_n VSS cap_cmim w=34u l=34u

* force switches below the electrodes' threshold on the hold
XFPP FP hold_p VDD VDD sg13_hv_pmos w=0.6u l=1u
XFPN FP hold_p VSS VSS sg13_hv_nmos w=1u l=1u
XFBP FPB FP VDD VDD sg13_hv_pmos w=0.6u l=1u
XFBN FPB FP VSS VSS sg13_hv_nmos w=0.3u l=1u
XFNP FN hold_n VDD VDD sg13_hv_pmos w=0.6u l=1u
XFNN FN hold_n VSS VSS sg13_hv_nmos w=1u l=1u
XFNBP FNB FN VDD VDD sg13_hv_pmos w=0.6u l=1u
XFNBN FNB FN VSS VSS sg13_hv_nmos w=0.3u l=1u

* s_m follows the closed force switch while a force is requested
XMP1 M decode_p FP VDD sg13_hv_pmos w=0.3u l=1u
XMP2 M decode_n FN VDD sg13_hv_pmos w=0.3u l=1u
XMN1 M decode_p m1 VSS sg13_hv_nmos w=0.3u l=0.45u
XMN2 m1 decode_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* strong s_m later, open at once
XMBP MB M VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMBN MB M mb1 VSS sg13_hv_nmos w=0.3u l=10u
XMBN2 mb1 M VSS VSS sg13_hv_nmos w=0.3u l=10u
XMBC MB VSS cap_cmim w=19u l=19u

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

.ends phasegen
