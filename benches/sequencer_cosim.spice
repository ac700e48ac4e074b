* sequencer as an Icarus model in d_cosim, pins as in the gate netlist

.subckt sequencer VDDD VSS CLK RST_N TEST POL HOLD SAMPLE FORCEP FORCEN

* single threshold, so that no edge passes through x and clocks the flops twice
Ainput [POL TEST RST_N CLK] [pol_d test_d rst_n_d clk_d] sequencer_input
.model sequencer_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* The first pin is the most significant bit of the vector. The delay stands for
* the clock to output time of a kit flop and xor at vddd.
Acore [pol_d test_d rst_n_d clk_d] [force_n_d force_p_d sample_d hold_d] null sequencer_core
.model sequencer_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n

* The bridge has the edges of a kit cell, but its levels do not follow vddd. The
* supply benches use sequencer_supply.spice, whose outputs leave through kit cells.
Aoutput [force_n_d force_p_d sample_d hold_d] [FORCEN FORCEP SAMPLE HOLD] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n

.ends sequencer
