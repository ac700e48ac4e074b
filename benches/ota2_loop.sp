ota2 loop gain in hold with 27 pF on the output and the sampler holding PM

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k

xbias vdd 0 ib1 ib2 bias
xota2 vdd 0 vcm inn vout ib2 ota2

* loop break at the summing node
Vinj inn sum dc 0 ac 1
Iinj 0 inn dc 0 ac 0

* The loop closes inside the integrator, so Cf is written out here.
* tests/test_circuits.py holds it equal to circuits/integrator.spice.
XCF1 sum vout cap_cmim w=57.7u l=57.7u
XCF2 sum vout cap_cmim w=57.7u l=57.7u
XCF3 sum vout cap_cmim w=57.7u l=57.7u
XCF4 sum vout cap_cmim w=57.7u l=57.7u
XCW_sum sum 0 cparasitic c=30f
* DC path open above about 10 Hz
Rdc sum vout 1e9

* bench load and both electrodes on VOUT
Cload vout 0 10p
Ce1 vout 0 2p
Ce2 vout 0 2p

* sensor at 1.2 x nominal and x = 0.25 from VOUT to PM
C1 vout pm 7.728p
C2 vout pm 4.637p
Cpm pm 0 2p

* sampler in hold: S_R closed, S_M and S_MC open
xsampler vdd 0 vcm pm v1 ib1 vdd 0 0 vdd 0 vdd sampler

* C4 on V1 from a second integrator with its own bias. Its S4b is closed too, so
* that its idle OTA2 has a DC operating point; C4's far plate then sits at VCM.
xbiasc4 vdd 0 ib1_idle ib2_idle bias
Vib1_idle vdd ib1_idle 0
xintegrator vdd 0 vcm v1 vout_idle ib2_idle vdd 0 vdd 0 integrator

.control
set num_threads=1
set loopnode = sum

* a failed operating point falls back to a transient one, so check that the loop holds VCM
op
let dc_error = abs(v(vout) - v(vcm))
if dc_error > 0.05
  echo "error: vout is $&dc_error V away from VCM at the operating point"
  quit 1
end
.endc
.include loop_gain.inc
.end
