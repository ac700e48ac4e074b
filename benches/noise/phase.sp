Watcap noise bench: @PHASE@ with its switches held, .noise at the sampled nodes
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/noise/path.inc

* switch states, 1 closed
.param r=@R@ a=@A@ b=@B@ eo=@EO@ er=@ER@
Vr r_source 0 {vdd*r}
Vrb rb_source 0 {vdd*(1-r)}
Va a_source 0 {vdd*a}
Vab ab_source 0 {vdd*(1-a)}
Vb b_source 0 {vdd*b}
Vbb bb_source 0 {vdd*(1-b)}
Veo eo_source 0 {vdd*eo}
Veob eob_source 0 {vdd*(1-eo)}
Ver er_source 0 {vdd*er}
Verb erb_source 0 {vdd*(1-er)}

* An integrating amplifier has no DC operating point, so each gets a noiseless
* 1 GOhm across its feedback capacitor, open above 8 Hz with Cf and 32 Hz with C3.
* With 1 TOhm the operating point failed gmin and source stepping at tt, and with
* 10 GOhm at slow_cold.
@DCPATH@

.control
set num_threads=1
set filetype=ascii
op
@OPPRINT@
@NOISE@
.endc
.end
