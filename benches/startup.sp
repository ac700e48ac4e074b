Watcap start-up after a supply ramp, with VOUT driven to VSS first
.param period=31.25u ramp={ramp_us*1u} refs={ramp_us*1u+395u}

* supplies and references ramp together, reset released 20 us after the ramp
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vddd vddd 0 pwl(0 0 {ramp} {vddd})
Bcm vcm_source 0 v=v(vdd)/2
Rcm vcm_source vcm 1k

* The references stay at VSS for twelve cycles after reset, so that the loop first drives
* VOUT to VSS and then has to travel from there to x*Vo. Presetting Cf instead does not
* survive the ramp, since the summing node discharges through S4b while VDD is near 0.
Brefp vrefp_source 0 v=max(v(vdd)/2+1, 0)*min(max((time-{refs})/1u, 0), 1)
Rrefp vrefp_source vrefp 1k
Brefn vrefn_source 0 v=max(v(vdd)/2-1, 0)*min(max((time-{refs})/1u, 0), 1)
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

* sensor held near x = 0.25 by a steady 20.8 g
Vxin xin 0 0
Vacc acc 0 20.8
nsensor e1 e2 pm acc xin xout sensor_free
.model sensor_free sensor follow=0

* a bias copy on a steady supply, whose operating point gives the running reference
Vsteady steady 0 {vdd}
xrunning steady 0 rib1 rib2 bias
XRB1 rib1 rib1 steady steady sg13_hv_pmos w=2u l=4u
XRB2 rib2 rib2 steady steady sg13_hv_pmos w=2u l=4u

.ic v(vout)=0
* The record ends 1.6 ms after the ramp, so a loop that settles later than about 1.47 ms,
* four reads before the end, is refused rather than measured.
.tran 50n {ramp+1.6m} 0 200n
* reltol 1e-4 and ngspice's default chgtol keep the PSP models clear of the step
* collapse at the clock edges (doc/failures/timestep_collapse.rst), with trtol 5.
.option method=gear reltol=1e-4 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=5
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(clk) v(vout) v(vcm) v(xdut.xbias.nres) v(xrunning.nres) v(xout)
run
let vres = v(xdut.xbias.nres)
let vres_running = v(xrunning.nres)
wrdata startup.dat v(clk) v(vout) v(vcm) vres vres_running v(xout)
rusage all
.endc
.end
