.subckt excitation VDD VSS VOUT VREFP VREFN E1 E2 EO EOB ER ERB FP FPB FN FNB

* electrodes to vout in hold, 7 pF per electrode settles in tens of ns
XE1ON E1 EO VOUT VSS sg13_hv_nmos w=1u l=0.5u
XE1OP E1 EOB VOUT VDD sg13_hv_pmos w=2u l=0.5u
XE2ON E2 EO VOUT VSS sg13_hv_nmos w=1u l=0.5u
XE2OP E2 EOB VOUT VDD sg13_hv_pmos w=2u l=0.5u

* electrodes to the references in sample
XE1RN E1 ER VREFP VSS sg13_hv_nmos w=1u l=0.5u
XE1RP E1 ERB VREFP VDD sg13_hv_pmos w=2u l=0.5u
XE2RN E2 ER VREFN VSS sg13_hv_nmos w=1u l=0.5u
XE2RP E2 ERB VREFN VDD sg13_hv_pmos w=2u l=0.5u

* force, one gap at the full supply
* The gap couples every PM edge onto an electrode that sits on a rail, up to 70 mV/ns
* at the precharge and 80 mV/ns at FORCE entry, so these switches hold the electrodes.
* 20 um, 290 ohm: 4.8 pF at 70 mV/ns lifts the electrode at most 0.1 V above VDD
XE1FP E1 FPB VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4
XE2FN E2 FNB VDD VDD sg13_hv_pmos w=20u l=0.5u ng=4
* 8 um, 200 ohm: 4.8 pF at 80 mV/ns pulls the electrode at most 80 mV below VSS
XE2FP E2 FP VSS VSS sg13_hv_nmos w=8u l=0.5u ng=2
XE1FN E1 FN VSS VSS sg13_hv_nmos w=8u l=0.5u ng=2

* electrode wiring to the pads
XCW_e1 E1 VSS cparasitic c=40f
XCW_e2 E2 VSS cparasitic c=40f
.ends excitation
