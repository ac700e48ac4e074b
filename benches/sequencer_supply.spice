* sequencer as an Icarus model in d_cosim, with outputs that fall with vddd

.subckt sequencer VDDD VSS CLK RST_N TEST POL HOLD SAMPLE FORCEP FORCEN

* single threshold, so that no edge passes through x and clocks the flops twice
Ainput [POL TEST RST_N CLK] [pol_d test_d rst_n_d clk_d] sequencer_input
.model sequencer_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p

* The first pin is the most significant bit of the vector. The delay stands for
* the clock to output time of a kit flop and xor at vddd.
Acore [pol_d test_d rst_n_d clk_d] [force_n_d force_p_d sample_d hold_d] null sequencer_core
.model sequencer_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.3n

* The outputs leave through kit inverters on vddd, so that they fall with the supply
* as the gate netlist's do. The bridge drives their inputs.
Ainvert1 force_n_d force_n_b sequencer_invert
Ainvert2 force_p_d force_p_b sequencer_invert
Ainvert3 sample_d sample_b sequencer_invert
Ainvert4 hold_d hold_b sequencer_invert
.model sequencer_invert d_inverter rise_delay=1p fall_delay=1p
Abridge [force_n_b force_p_b sample_b hold_b] [forcen_a forcep_a sample_a hold_a] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
xforcen FORCEN forcen_a VDDD VSS sg13g2_inv_1
xforcep FORCEP forcep_a VDDD VSS sg13g2_inv_1
xsample SAMPLE sample_a VDDD VSS sg13g2_inv_1
xhold HOLD hold_a VDDD VSS sg13g2_inv_1

.ends sequencer
