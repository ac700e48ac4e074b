Watcap self-test, sensor at rest
.include references.inc
.include ../circuits/watcap.spice
.include sequencer_cosim.spice

* test mode from the frame boundary at cycle 4, seven frames
Vtest test_source 0 pwl(0 0 109.375u 0 109.38u {vddd})
Rtest test_source test 1k
Vpol pol_source 0 {pol*vddd}
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap

Vxin xin 0 0
Vacc acc 0 0
nsensor e1 e2 pm acc xin xout sensor_free
.model sensor_free sensor follow=0

.ic v(vout)={vdd/2} v(xdut.xintegrator.sum)={vdd/2}
* reltol 1e-4 and ngspice's default chgtol keep the PSP models clear of the step
* collapse at the clock edges (doc/failures/timestep_collapse.rst), with trtol 5.
.option method=gear reltol=1e-4 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=5
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm) v(test) v(xdut.v1) v(e1) v(e2) v(vdd) v(pm)
tran 50n 1.86m 0 200n
let v1 = v(xdut.v1)
wrdata selftest.dat v(clk) v(vout) v(vcm) v(test) v1 v(e1) v(e2) v(vdd) v(pm)
rusage all
.endc
.end
