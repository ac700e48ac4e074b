* supplies and references through 1 kOhm; VCM carries the noise runs' input
Vdd vdd 0 {vdd}
Vcm vcm_source 0 dc {vdd/2} ac 1
Rcm vcm_source vcm 1k
Vrefp vrefp_source 0 {vdd/2+1}
Rrefp vrefp_source vrefp 1k
Vrefn vrefn_source 0 {vdd/2-1}
Rrefn vrefn_source vrefn 1k

* analog path
xbias vdd 0 ib1 ib2 bias
xsampler vdd 0 vcm pm v1 ib1 r rb m mb mc mcb sampler
xintegrator vdd 0 vcm v1 vout ib2 a ab b bb integrator
xexcitation vdd 0 vout vrefp vrefn e1 e2 eo eob er erb fp fpb fn fnb excitation

* sensor at rest, bench load and sensor node parasitics
C1 e1 pm 4.83p
C2 e2 pm 4.83p
Cpe1 e1 0 2p
Cpe2 e2 0 2p
Cppm pm 0 2p
Cout vout 0 10p

* long nets between the blocks
XCW_ib1 ib1 0 cparasitic c=30f
XCW_ib2 ib2 0 cparasitic c=30f

* force and precharge switches open
Vm m 0 0
Vmb mb 0 {vdd}
Vmc mc 0 0
Vmcb mcb 0 {vdd}
Vfp fp 0 0
Vfpb fpb 0 {vdd}
Vfn fn 0 0
Vfnb fnb 0 {vdd}

* switch drives through 2 kOhm, noiseless as the bench's own parts
Rr r_source r 2k noisy=0
Rrb rb_source rb 2k noisy=0
Ra a_source a 2k noisy=0
Rab ab_source ab 2k noisy=0
Rb b_source b 2k noisy=0
Rbb bb_source bb 2k noisy=0
Reo eo_source eo 2k noisy=0
Reob eob_source eob 2k noisy=0
Rer er_source er 2k noisy=0
Rerb erb_source erb 2k noisy=0
