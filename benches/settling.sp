Watcap settling, position step (x = 0 to 0.25 unless xfrom and xto say otherwise) in the HOLD before a SAMPLE
.include references.inc
.include ../circuits/watcap.spice
.include sequencer_cosim.spice
Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap

* sensor in position-following mode, step at mid-HOLD of cycle 2
.param xfrom=0 xto=0.25
Vxin xin 0 pwl(0 {xfrom} 70.3125u {xfrom} 70.4125u {xto})
Vacc acc 0 0
nsensor e1 e2 pm acc xin xout sensor_follow
.model sensor_follow sensor follow=1 cscale={cscale}

* start 20 mV away from the answer before the step (Vo is 1 V)
.ic v(vout)={vdd/2+xfrom+0.02} v(xdut.xintegrator.sum)={vdd/2}

* reltol 1e-4 and ngspice's default chgtol keep the PSP models clear of the step
* collapse at the clock edges (doc/failures/timestep_collapse.rst), with trtol 5.
.option method=gear reltol=1e-4 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=5
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm) v(xin)
* 28 reads after the step, the last at 921.375 us
tran 50n 922u 0 200n
wrdata settling.dat v(clk) v(vout) v(vcm) v(xin)
rusage all
.endc
.end
