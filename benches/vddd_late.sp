VDDD arriving 1 ms after VDD, control path of the loop
.include ../circuits/watcap.spice
.include sequencer_supply.spice
.include control_loads.inc
.param period=31.25u late=1m

* vdd ramps in 10 us from 0 V, vddd 1 ms later
Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 {late} 0 {late+10u} {vddd})

* the host clock runs and reset is released before vddd arrives, the worst case
Vclk clk_source 0 pulse({vddd} 0 {period/2} 5n 5n {period/2-5n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 2u 0 2.005u {vddd})
Rrst rst_source rst_n 1k
Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k

xcontrol vdd 0 vddd clk rst_n test pol ib1 r rb a ab b bb eo eob fp fpb fn fnb m mb mc mcb control

* reltol 1e-4 and ngspice's default chgtol keep the PSP models clear of the step
* collapse at the clock edges (doc/failures/timestep_collapse.rst), with trtol 5.
.option method=gear reltol=1e-4 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=5
save v(vdd) v(vddd) v(r) v(a) v(b) v(eo) v(fp) v(fn) v(m) v(mb) v(mc)
save v(xcontrol.holdh) v(xcontrol.holdhb) v(xcontrol.sampleh) v(xcontrol.samplehb)
save v(xcontrol.forceph) v(xcontrol.forcephb) v(xcontrol.forcenh) v(xcontrol.forcenhb)
* no analog loop here, so the step may grow to 1 us between clock edges
tran 50n 1.2m 0 1u uic
meas tran vdd_end find v(vdd) at=1.19m
let th = vdd_end/2

* HOLD from 20 us after the vdd ramp until vddd arrives, every request reads 0 and OUTB 1
meas tran out_max max v(xcontrol.holdh) from=30u to=1m
meas tran out_max2 max v(xcontrol.sampleh) from=30u to=1m
meas tran out_max3 max v(xcontrol.forceph) from=30u to=1m
meas tran out_max4 max v(xcontrol.forcenh) from=30u to=1m
meas tran outb_min min v(xcontrol.holdhb) from=30u to=1m
meas tran outb_min2 min v(xcontrol.samplehb) from=30u to=1m
meas tran outb_min3 min v(xcontrol.forcephb) from=30u to=1m
meas tran outb_min4 min v(xcontrol.forcenhb) from=30u to=1m
meas tran open_max max v(fp) from=30u to=1m
meas tran open_max2 max v(fn) from=30u to=1m
meas tran open_max3 max v(b) from=30u to=1m
meas tran open_max4 max v(m) from=30u to=1m
meas tran open_max5 max v(mc) from=30u to=1m
meas tran open_min6 min v(mb) from=30u to=1m
meas tran closed_min min v(eo) from=30u to=1m
meas tran closed_min2 min v(r) from=30u to=1m
meas tran closed_min3 min v(a) from=30u to=1m
let early_errors = (out_max gt th) + (out_max2 gt th) + (out_max3 gt th) + (out_max4 gt th)
let early_errors = early_errors + (outb_min lt th) + (outb_min2 lt th) + (outb_min3 lt th) + (outb_min4 lt th)
let early_errors = early_errors + (open_max gt th) + (open_max2 gt th) + (open_max3 gt th) + (open_max4 gt th) + (open_max5 gt th) + (open_min6 lt th)
let early_errors = early_errors + (closed_min lt th) + (closed_min2 lt th) + (closed_min3 lt th)

* then normal start: the first SAMPLE within two cycles of vddd reaching 1.08 V, and
* a SAMPLE every cycle after it
meas tran present when v(vddd)=1.08 rise=1
meas tran sample_start when v(b)=th rise=1
meas tran sample_last when v(b)=th rise=5
meas tran sample_end when v(b)=th fall=5
let start_cycles = (sample_start - present)/31.25u
let spacing = (sample_last - sample_start)/(4*31.25u)
let sample_us = 1e6*(sample_end - sample_last)
let start_errors = (spacing lt 0.99) + (spacing gt 1.01) + (sample_us lt 14) + (sample_us gt 16)

echo "early_errors = $&early_errors"
echo "start_cycles = $&start_cycles"
echo "start_errors = $&start_errors"
.endc
.end
