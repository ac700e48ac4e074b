S_R injection at the end of HOLD against the S4a delay

* supplies, reference and electrodes at VOUT = VCM, sensor at rest
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k
Velec elec 0 {vdd/2}
C1 elec pm 4.83p
C2 elec pm 4.83p
Cpm pm 0 2p

xbias vdd 0 ib1 ib2 bias
xsampler vdd 0 vcm pm v1 ib1 r rb 0 vdd 0 vdd sampler
xintegrator vdd 0 vcm v1 vout ib2 a ab 0 vdd integrator

* switch drives through 2 kohm, S_R opens at 2 us and S4a at the shortest measured delay, 52 ns later
.param edge=2n delay=52n
Vr r_src 0 pwl(0 {vdd} 2u {vdd} {2u+edge} 0)
Vrb rb_src 0 pwl(0 0 2u 0 {2u+edge} {vdd})
Va a_src 0 pwl(0 {vdd} {2u+delay} {vdd} {2u+delay+edge} 0)
Vab ab_src 0 pwl(0 0 {2u+delay} 0 {2u+delay+edge} {vdd})
Rr r_src r 2k
Rrb rb_src rb 2k
Ra a_src a 2k
Rab ab_src ab 2k

.ic v(vout)={vdd/2} v(xintegrator.sum)={vdd/2}
.control
set num_threads=1
tran 1n 15u 0 5n

* V1 before S_R opens, when S4a opens, and settled; C3/(C1 + C2) of the residue reaches Vm
meas tran v1_before find v(v1) at=1.99u
meas tran v1_stored find v(v1) at=2.06u
meas tran v1_settled find v(v1) at=14u
let step_uv = 1e6*(v1_settled - v1_before)
let residue_uv = 1e6*(v1_settled - v1_stored)
let vm_residue_uv = abs(residue_uv)*5/9.66
echo "sr_step_uv = $&step_uv"
echo "sr_residue_uv = $&residue_uv"
echo "vm_residue_uv = $&vm_residue_uv"
.endc
.end
