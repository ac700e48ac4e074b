Watcap settling, position step from x = 0 to 0.25 in the HOLD before a SAMPLE
.include references.inc
.include ../circuits/watcap.spice
.include sequencer_cosim.spice
Vtest test 0 0
Vpol pol 0 0
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap

* sensor in position-following mode, step at mid-HOLD of cycle 3
Vxin xin 0 pwl(0 0 101.5625u 0 101.6625u 0.25)
Vacc acc 0 0
nsensor e1 e2 pm acc xin xout sensor_follow
.model sensor_follow sensor follow=1 cscale={cscale}

.ic v(vout)={vdd/2} v(xdut.xintegrator.sum)={vdd/2}
.option method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm) v(xin)
tran 50n 1.72m 0 200n
wrdata settling.dat v(clk) v(vout) v(vcm) v(xin)
.endc
.end
