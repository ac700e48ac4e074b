Watcap supply current, sequencer as synthesised kit cells
.param period=31.25u c0=4.83p

* The gate netlist has no reliable operating point, so the run starts from 0 V with
* the supplies ramped in 5 us and VOUT preset near balance.
Vdd vdd 0 pwl(0 0 5u {vdd})
Vddd vddd 0 pwl(0 0 5u {vddd})
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 1k
Vrefp vrefp_source 0 {vdd/2+1}
Rrefp vrefp_source vrefp 1k
Vrefn vrefn_source 0 {vdd/2-1}
Rrefn vrefn_source vrefn 1k
Vclk clk_source 0 pulse({vddd} 0 {period/2} 5n 5n {period/2-5n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 10u 0 10.005u {vddd})
Rrst rst_source rst_n 1k
Cout vout 0 10p
Cpe1 e1 0 2p
Cpe2 e2 0 2p
Cppm pm 0 2p

.include ../circuits/watcap.spice
.include $ROOT/build/rtl/sequencer_gates.spice
Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap
C1 e1 pm {c0}
C2 e2 pm {c0}

.ic v(vout)={vdd/2} v(xdut.xintegrator.sum)={vdd/2}
* trtol 1: the gate netlist stopped at a clock edge with the default of 7
.option method=gear reltol=1e-4 trtol=1
.control
set num_threads=1
save v(clk) i(vdd) i(vddd)
tran 50n 312.5u 0 200n uic

* mean over the last five whole cycles
meas tran idd_vdd avg i(vdd) from=156.25u to=312.5u
meas tran idd_vddd avg i(vddd) from=156.25u to=312.5u
let idd_ua = -(idd_vdd + idd_vddd)*1e6
let vdd_ua = -idd_vdd*1e6
let vddd_ua = -idd_vddd*1e6
echo "idd_ua = $&idd_ua"
echo "vdd_ua = $&vdd_ua"
echo "vddd_ua = $&vddd_ua"
.endc
.end
