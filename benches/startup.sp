Watcap start-up from all nodes at 0 V after a supply ramp
.param period=31.25u ramp={ramp_us*1u}

* supplies and references ramp together, reset released 20 us after the ramp
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd})
Bcm vcm_source 0 v=v(vdd)/2
Rcm vcm_source vcm 1k
Brefp vrefp_source 0 v=max(v(vdd)/2+1, 0)
Rrefp vrefp_source vrefp 1k
Brefn vrefn_source 0 v=max(v(vdd)/2-1, 0)
Rrefn vrefn_source vrefn 1k
Vclk clk_source 0 pulse({vddd} 0 {period/2} 5n 5n {period/2-5n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 {ramp+20u} 0 {ramp+20.005u} {vddd})
Rrst rst_source rst_n 1k
Cout vout 0 10p
Cpe1 e1 0 2p
Cpe2 e2 0 2p
Cppm pm 0 2p

.include ../circuits/watcap.spice
.include sequencer_cosim.spice
Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap

* sensor held at x = 0.25 by a steady 20.8 g
Vxin xin 0 0
Vacc acc 0 20.8
nsensor e1 e2 pm acc xin xout sensor_free
.model sensor_free sensor follow=0

.tran 50n {ramp+2.4m} 0 200n uic
.option method=gear reltol=1e-4 chgtol=3e-12 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=15
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm) v(xdut.xbias.nres)
run
let vres = v(xdut.xbias.nres)
wrdata startup.dat v(clk) v(vout) v(vcm) vres
.endc
.end
