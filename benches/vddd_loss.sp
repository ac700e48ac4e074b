VDDD lost for 100 us during FORCE_P while VDD stays, control path of the loop
.include ../circuits/watcap.spice
.include sequencer_supply.spice
.include control_loads.inc
.param period=31.25u loss=87.5u

* vddd falls in 1 us, 25 us into the first test frame, and returns 100 us later
Vdd vdd 0 {vdd}
Vddd vddd 0 pwl(0 {vddd} {loss} {vddd} {loss+1u} 0 {loss+101u} 0 {loss+102u} {vddd})

* host inputs through 1 kohm, clock running throughout, TEST and POL high
Vclk clk_source 0 pulse({vddd} 0 {period/2} 5n 5n {period/2-5n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 2u 0 2.005u {vddd})
Rrst rst_source rst_n 1k
Vtest test_source 0 {vddd}
Rtest test_source test 1k
Vpol pol_source 0 {vddd}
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
tran 50n 275u 0 1u
let th = mean(v(vdd))/2
let tloss = 87.5u

* before the loss: a normal sample, then FORCE_P with the electrodes off vout
meas tran first_sample when v(b)=th rise=1
meas tran fp_at_loss find v(fp) at=86.5u
meas tran eo_at_loss find v(eo) at=86.5u
let before_errors = (first_sample gt tloss) + (fp_at_loss lt th) + (eo_at_loss gt th)

* HOLD: electrodes back on vout after the precharge, force and sample switches open
meas tran eo_close when v(eo)=th rise=1 td=87.5u
let hold_us = 1e6*(eo_close - tloss)

* From 15 us after the loss until vddd returns every request reads 0 on OUT and 1 on
* OUTB, and only the HOLD switches are closed.
meas tran hold_out find v(xcontrol.holdh) at=137.5u
meas tran hold_outb find v(xcontrol.holdhb) at=137.5u
meas tran sample_out find v(xcontrol.sampleh) at=137.5u
meas tran sample_outb find v(xcontrol.samplehb) at=137.5u
meas tran forcep_out find v(xcontrol.forceph) at=137.5u
meas tran forcep_outb find v(xcontrol.forcephb) at=137.5u
meas tran forcen_out find v(xcontrol.forcenh) at=137.5u
meas tran forcen_outb find v(xcontrol.forcenhb) at=137.5u
meas tran out_max max v(xcontrol.holdh) from=102.5u to=187.5u
meas tran out_max2 max v(xcontrol.sampleh) from=102.5u to=187.5u
meas tran out_max3 max v(xcontrol.forceph) from=102.5u to=187.5u
meas tran out_max4 max v(xcontrol.forcenh) from=102.5u to=187.5u
meas tran outb_min min v(xcontrol.holdhb) from=102.5u to=187.5u
meas tran outb_min2 min v(xcontrol.samplehb) from=102.5u to=187.5u
meas tran outb_min3 min v(xcontrol.forcephb) from=102.5u to=187.5u
meas tran outb_min4 min v(xcontrol.forcenhb) from=102.5u to=187.5u
meas tran open_max max v(fp) from=102.5u to=187.5u
meas tran open_max2 max v(fn) from=102.5u to=187.5u
meas tran open_max3 max v(b) from=102.5u to=187.5u
meas tran open_max4 max v(m) from=102.5u to=187.5u
meas tran open_max5 max v(mc) from=102.5u to=187.5u
meas tran open_min6 min v(mb) from=102.5u to=187.5u
meas tran closed_min min v(eo) from=102.5u to=187.5u
meas tran closed_min2 min v(r) from=102.5u to=187.5u
meas tran closed_min3 min v(a) from=102.5u to=187.5u
let loss_errors = (out_max gt th) + (out_max2 gt th) + (out_max3 gt th) + (out_max4 gt th)
let loss_errors = loss_errors + (outb_min lt th) + (outb_min2 lt th) + (outb_min3 lt th) + (outb_min4 lt th)
let loss_errors = loss_errors + (open_max gt th) + (open_max2 gt th) + (open_max3 gt th) + (open_max4 gt th) + (open_max5 gt th) + (open_min6 lt th)
let loss_errors = loss_errors + (closed_min lt th) + (closed_min2 lt th) + (closed_min3 lt th)

* after the return: a whole normal SAMPLE within two cycles of vddd reaching 1.08 V
meas tran back when v(vddd)=1.08 rise=1 td=137.5u
meas tran sample_start when v(b)=th rise=1 td=189.5u
meas tran sample_end when v(b)=th fall=1 td=189.5u
meas tran return_force find v(fp) at=sample_start
let return_cycles = (sample_start - back)/31.25u
let sample_us = 1e6*(sample_end - sample_start)
let return_errors = (sample_us lt 14) + (sample_us gt 16) + (return_force gt th)

echo "before_errors = $&before_errors"
echo "hold_us = $&hold_us"
echo "loss_errors = $&loss_errors"
echo "return_cycles = $&return_cycles"
echo "return_errors = $&return_errors"
echo "sample_us = $&sample_us"
echo "hold_out_v = $&hold_out"
echo "hold_outb_v = $&hold_outb"
echo "sample_out_v = $&sample_out"
echo "sample_outb_v = $&sample_outb"
echo "forcep_out_v = $&forcep_out"
echo "forcep_outb_v = $&forcep_outb"
echo "forcen_out_v = $&forcen_out"
echo "forcen_outb_v = $&forcen_outb"
.endc
.end
