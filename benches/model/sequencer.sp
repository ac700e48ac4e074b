Sequencer alone in d_cosim, a few cycles after reset
.include sequencer_cosim.spice
.param vddd=1.2 period=31.25u

Vvddd vddd 0 {vddd}
Vclk clk 0 pulse({vddd} 0 {period/2} 5n 5n {period/2-5n} {period})
Vrst rst_n 0 pwl(0 0 {period/4} 0 {period/4+5n} {vddd})
Vtest test 0 0
Vpol pol 0 0
xsequencer vddd 0 clk rst_n test pol hold sample force_p force_n sequencer

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
tran 20n @STOP@ 0 100n
wrdata sequencer.dat v(clk) v(hold) v(sample) v(force_p) v(force_n)
.endc
.end
