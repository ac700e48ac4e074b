Watcap noise bench: two clock cycles of the analog path with driven phases
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/noise/path.inc

* HOLD, then a SAMPLE with the electrodes left on VOUT (for OTA1's settling after
* S_R opens), then HOLD and a normal SAMPLE. S4a opens at the shortest delay after
* S_R that the phase generator gives, 52 ns.
.param period=31.25u half={period/2} edge=2n
.param t1={half} t2={period} t3={period+half} t4={2*period}
.param da=52n deo=100n db=200n dr=150n
Vr r_source 0 pwl(0 {vdd} {t1} {vdd} {t1+edge} 0 {t2+dr} 0 {t2+dr+edge} {vdd} {t3} {vdd} {t3+edge} 0)
Vrb rb_source 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t2+dr} {vdd} {t2+dr+edge} 0 {t3} 0 {t3+edge} {vdd})
Va a_source 0 pwl(0 {vdd} {t1+da} {vdd} {t1+da+edge} 0 {t2+dr} 0 {t2+dr+edge} {vdd} {t3+da} {vdd} {t3+da+edge} 0)
Vab ab_source 0 pwl(0 0 {t1+da} 0 {t1+da+edge} {vdd} {t2+dr} {vdd} {t2+dr+edge} 0 {t3+da} 0 {t3+da+edge} {vdd})
Vb b_source 0 pwl(0 0 {t1+db} 0 {t1+db+edge} {vdd} {t2} {vdd} {t2+edge} 0 {t3+db} 0 {t3+db+edge} {vdd} {t4} {vdd} {t4+edge} 0)
Vbb bb_source 0 pwl(0 {vdd} {t1+db} {vdd} {t1+db+edge} 0 {t2} 0 {t2+edge} {vdd} {t3+db} {vdd} {t3+db+edge} 0 {t4} 0 {t4+edge} {vdd})
Veo eo_source 0 pwl(0 {vdd} {t3+deo} {vdd} {t3+deo+edge} 0)
Veob eob_source 0 pwl(0 0 {t3+deo} 0 {t3+deo+edge} {vdd})
Ver er_source 0 pwl(0 0 {t3+db} 0 {t3+db+edge} {vdd} {t4} {vdd} {t4+edge} 0)
Verb erb_source 0 pwl(0 {vdd} {t3+db} {vdd} {t3+db+edge} 0 {t4} 0 {t4+edge} {vdd})

* @KICK@ fC onto PM just after S_R opens; the difference of runs with and without it
* gives OTA1's settling after a charge on PM, free of S_R's own edge
Vkick kick 0 pwl(0 0 {t1+1n} 0 {t1+3n} {@KICK@/10})
Ckick kick pm 10f

* the balanced state of the sensor at rest: Vm at 0
.ic v(vout)={vdd/2} v(xintegrator.sum)={vdd/2}

.control
set num_threads=1
save v(v1) v(pm) v(vout) v(xintegrator.sum) v(vcm)
tran 5n 62.5u 0 20n
@MEASURES@
rusage totcputime
.endc
.end
