sampler in FORCE: S_R closed against S_M, with and without the strong S_M

Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k

* the bias block is not part of this configuration, so its schematic is read here
.include $ROOT/circuits/bias.spice

* force: S_R and both S_M closed, S_MC open
Xbias vdd 0 ib1 ib2 bias
Vib2 vdd ib2 0
Vr r 0 {vdd}
Vrb rb 0 0
Vm m 0 {vdd}
Vmb mb 0 0
Vmc mc 0 0
Vmcb mcb 0 {vdd}
Xdut vdd 0 vcm pm v1 ib1 r rb m mb mc mcb sampler

* the same with MB high, so that S_M is alone, as the first drawn sampler had it
Xbias2 vdd 0 ib1w ib2w bias
Vib2w vdd ib2w 0
Vmbw mbw 0 {vdd}
Xweak vdd 0 vcm pmw v1w ib1w r rb m mbw mc mcb sampler

.control
set num_threads=1
op
let pm_force_mv = 1e3*v(pm)
let pm_weak_mv = 1e3*v(pmw)
let v1_force_mv = 1e3*v(v1)

* OTA1 must be running and pulling against S_M, or PM near VSS proves nothing
if pm_weak_mv < 5
  echo "error: PM is $&pm_weak_mv mV on S_M alone, so OTA1 drives no current into it"
  quit 1
end
echo "pm_force_mv = $&pm_force_mv"
echo "pm_weak_mv = $&pm_weak_mv"
echo "v1_force_mv = $&v1_force_mv"
quit 0
.endc
.end
