* switch gates and wiring that the analog blocks put on each phase
Cr r 0 20f
Crb rb 0 20f
Ca a 0 20f
Cab ab 0 20f
Cb b 0 60f
Cbb bb 0 60f
Ceo eo 0 40f
Ceob eob 0 40f
Cfp fp 0 25f
Cfpb fpb 0 25f
Cfn fn 0 25f
Cfnb fnb 0 25f
Cm m 0 20f
Cmb mb 0 15f
Cmc mc 0 25f
Cmcb mcb 0 25f

* bias with the amplifiers' input diodes as its load, for the detector's current
xbias vdd 0 ib1 ib2 bias
XMPB1 ib1 ib1 vdd vdd sg13_hv_pmos w=2u l=4u
XMPB2 ib2 ib2 vdd vdd sg13_hv_pmos w=2u l=4u
XCW_ib1 ib1 0 cparasitic c=30f
XCW_ib2 ib2 0 cparasitic c=30f
