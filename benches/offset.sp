Watcap offset, equal fixed pair, one mismatch sample a run
.include references.inc
.include ../circuits/watcap.spice
.include sequencer_cosim.spice
.param c0=4.83p
Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap
C1 e1 pm {c0}
C2 e2 pm {c0}

* start 20 mV above balance, so that a loop that never updates reads 20 mV
.ic v(vout)={vdd/2+0.02} v(xdut.xintegrator.sum)={vdd/2}
* reltol 1e-4 and ngspice's default chgtol keep the PSP models clear of the step
* collapse at the clock edges (doc/failures/timestep_collapse.rst), with trtol 5.
.option method=gear reltol=1e-4 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=5
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm)
* seven reads, the last at 202.625 us
tran 50n 204u 0 200n
wrdata offset.dat v(clk) v(vout) v(vcm)
rusage all
.endc
.end
