.subckt watcap VDD VSS VDDD CLK RST_N TEST POL VCM VREFP VREFN E1 E2 PM VOUT

xcontrol VDD VSS VDDD CLK RST_N TEST POL IB1 R RB A AB B BB EO EOB FP FPB FN FNB M MB MC MCB control

* analog path
xbias VDD VSS IB1 IB2 bias
xsampler VDD VSS VCM PM V1 IB1 R RB M MB MC MCB sampler
xintegrator VDD VSS VCM V1 VOUT IB2 A AB B BB integrator
* s4b and the reference switches share one phase
xexcitation VDD VSS VOUT VREFP VREFN E1 E2 EO EOB B BB FP FPB FN FNB excitation

* long nets between blocks
XCW_ib1 IB1 VSS cparasitic c=30f
XCW_ib2 IB2 VSS cparasitic c=30f
XCW_r R VSS cparasitic c=15f
XCW_rb RB VSS cparasitic c=15f
XCW_a A VSS cparasitic c=15f
XCW_ab AB VSS cparasitic c=15f
XCW_b B VSS cparasitic c=30f
XCW_bb BB VSS cparasitic c=30f
XCW_eo EO VSS cparasitic c=20f
XCW_eob EOB VSS cparasitic c=20f
XCW_fp FP VSS cparasitic c=20f
XCW_fpb FPB VSS cparasitic c=20f
XCW_fn FN VSS cparasitic c=20f
XCW_fnb FNB VSS cparasitic c=20f
XCW_m M VSS cparasitic c=15f
XCW_mb MB VSS cparasitic c=15f
XCW_mc MC VSS cparasitic c=15f
XCW_mcb MCB VSS cparasitic c=15f
.ends watcap

* Sequencer, level shifters, vddd detector and phase generator. IB is the
* amplifiers' bias gate, from which the detector takes its current.
.subckt control VDD VSS VDDD CLK RST_N TEST POL IB R RB A AB B BB EO EOB FP FPB FN FNB M MB MC MCB

* Sequencer on vddd, held in reset while vddd is too low for the level shifters: RST_N
* passes while the supply is good, and the detector's clear holds RESET_N low.
XMRP RESET_N SUPPLY_GOOD RST_N VSS sg13_hv_nmos w=0.3u l=0.45u
XMRC RESET_N CLEAR VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsequencer VDDD VSS CLK RESET_N TEST POL HOLDD SAMPLED FORCEPD FORCEND sequencer
xvdddet VDD VSS VDDD IB CLEAR SUPPLY_GOOD vdddet

* requests into the vdd domain
xlshold VDD VSS VDDD HOLDD HOLDH HOLDHB CLEAR levelshift
xlssample VDD VSS VDDD SAMPLED SAMPLEH SAMPLEHB CLEAR levelshift
xlsforcep VDD VSS VDDD FORCEPD FORCEPH FORCEPHB CLEAR levelshift
xlsforcen VDD VSS VDDD FORCEND FORCENH FORCENHB CLEAR levelshift

xphasegen VDD VSS HOLDH HOLDHB SAMPLEH SAMPLEHB FORCEPH FORCEPHB FORCENH FORCENHB R RB A AB B BB EO EOB FP FPB FN FNB M MB MC MCB phasegen

* long nets
XCW_reset_n RESET_N VSS cparasitic c=10f
XCW_supply_good SUPPLY_GOOD VSS cparasitic c=10f
XCW_clear CLEAR VSS cparasitic c=40f
XCW_holdd HOLDD VSS cparasitic c=40f
XCW_sampled SAMPLED VSS cparasitic c=40f
XCW_forcepd FORCEPD VSS cparasitic c=40f
XCW_forcend FORCEND VSS cparasitic c=40f
XCW_hold HOLDH VSS cparasitic c=10f
XCW_holdb HOLDHB VSS cparasitic c=10f
XCW_sample SAMPLEH VSS cparasitic c=10f
XCW_sampleb SAMPLEHB VSS cparasitic c=10f
XCW_forcep FORCEPH VSS cparasitic c=10f
XCW_forcepb FORCEPHB VSS cparasitic c=10f
XCW_forcen FORCENH VSS cparasitic c=10f
XCW_forcenb FORCENHB VSS cparasitic c=10f
.ends control
