Sampler, integrator and electrode switches, two updates from a held Vm near balance
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/references.inc
.param c0=4.83p x=@X@

xbias vdd 0 ib1 ib2 bias
xsampler vdd 0 vcm pm v1 ib1 r rb m mb mc mcb sampler
xintegrator vdd 0 vcm v1 vout ib2 a ab b bb integrator
xexcitation vdd 0 vout vrefp vrefn e1 e2 eo eob b bb fp fpb fn fnb excitation
C1 e1 pm {c0/(1-x)}
C2 e2 pm {c0/(1+x)}

* switch phases through 1 kohm with 5 ns edges, in the order of the phase generator
@PHASES@

* force and precharge switches open
Vfp fp 0 0
Vfpb fpb 0 {vdd}
Vfn fn 0 0
Vfnb fnb 0 {vdd}
Vm m 0 0
Vmb mb 0 {vdd}
Vmc mc 0 0
Vmcb mcb 0 {vdd}

.ic v(vout)={vdd/2+@VSTART@} v(xintegrator.sum)={vdd/2}
.option method=gear reltol=@RELTOL@ vntol=1e-8 chgtol=1e-17 rshunt=1e13
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(vout) v(vcm) v(v1)
tran 10n @STOP@ 0 20n
wrdata update.dat v(vout) v(vcm) v(v1)
.endc
.end
