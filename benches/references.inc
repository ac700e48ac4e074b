* supplies, references through 1 kohm, 32 kHz clock with 5 ns edges
.param period=31.25u
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_source 0 {vdd/2}
Rcm vcm_source vcm 1k
Vrefp vrefp_source 0 {vdd/2+1}
Rrefp vrefp_source vrefp 1k
Vrefn vrefn_source 0 {vdd/2-1}
Rrefn vrefn_source vrefn 1k
Vclk clk 0 pulse({vddd} 0 {period/2} 5n 5n {period/2-5n} {period})
Vrst rst_n 0 pwl(0 0 2u 0 2.005u {vddd})
Cout vout 0 10p

* sensor node parasitics
Cpe1 e1 0 2p
Cpe2 e2 0 2p
Cppm pm 0 2p
