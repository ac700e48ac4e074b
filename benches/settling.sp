Watcap settling, position step from x = 0 to 0.25 in the HOLD before a SAMPLE
.include references.inc
.include ../circuits/watcap.spice
.include sequencer_cosim.spice
Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap

* sensor in position-following mode, step at mid-HOLD of cycle 2
Vxin xin 0 pwl(0 0 70.3125u 0 70.4125u 0.25)
Vacc acc 0 0
nsensor e1 e2 pm acc xin xout sensor_follow
.model sensor_follow sensor follow=1 cscale={cscale}

* start 20 mV away from the answer before the step
.ic v(vout)={vdd/2+0.02} v(xdut.xintegrator.sum)={vdd/2}

* reltol stays tight and every node has a 1e13 ohm shunt, because without either the
* PSP models stopped some runs. The truncation tolerances are loose, to save time points.
.option method=gear reltol=1e-4 chgtol=3e-12 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=15
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm) v(xin)
tran 50n 1.63m 0 200n
wrdata settling.dat v(clk) v(vout) v(vcm) v(xin)
rusage all
.endc
.end
