* supplies, references through 1 kohm
.param period=31.25u
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 1k
Vrefp vrefp_source 0 {vdd/2+1}
Rrefp vrefp_source vrefp 1k
Vrefn vrefn_source 0 {vdd/2-1}
Rrefn vrefn_source vrefn 1k

* host clock and reset through 1 kohm, 5 ns edges
Vclk clk_source 0 pulse({vddd} 0 {period/2} 5n 5n {period/2-5n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 2u 0 2.005u {vddd})
Rrst rst_source rst_n 1k

* output load and sensor node parasitics
Cout vout 0 10p
Cpe1 e1 0 2p
Cpe2 e2 0 2p
Cppm pm 0 2p
