Watcap whole loop at x = +0.25, the transistor side of the model comparison
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/references.inc
.include @ROOT@/circuits/watcap.spice
.include sequencer_cosim.spice
.param c0=4.83p

Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap
C1 e1 pm {c0/(1-0.25)}
C2 e2 pm {c0/(1+0.25)}

* started away from the answer, so a loop that never updates fails
.ic v(vout)={vdd/2+@VSTART@} v(xdut.xintegrator.sum)={vdd/2}

* the settings of the loop bench
.option method=gear reltol=1e-4 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=5
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm)
tran 50n @STOP@ 0 200n
wrdata loop.dat v(clk) v(vout) v(vcm)
rusage all
.endc
.end
