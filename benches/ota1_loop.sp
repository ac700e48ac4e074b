ota1 loop gain in hold with the sensor at +20 percent and x = 0.25

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k

* electrodes sit at VOUT in hold, held by the integrator
Velec elec 0 {vdd/2}

xbias vdd 0 ib1 ib2 bias
xota1 vdd 0 vcm inn v1 ib1 ota1

* loop break at the inverting input
Vinj inn pm dc 0 ac 1
Iinj 0 inn dc 0 ac 0

* The loop closes inside the sampler, so S_R, C3 and the open switches on PM are
* written out here. tests/test_circuits.py holds them equal to circuits/sampler.spice.
XC3 pm v1 cap_cmim w=57.7u l=57.7u
XSRN pm vdd v1 0 sg13_hv_nmos w=0.5u l=0.5u
XSRP pm 0 v1 vdd sg13_hv_pmos w=1u l=0.5u
XSM pm 0 0 0 sg13_hv_nmos w=0.3u l=1u
XSMCN pm 0 vcm 0 sg13_hv_nmos w=0.6u l=0.5u
XSMCP pm vdd vcm vdd sg13_hv_pmos w=2u l=0.5u

* C4 on V1 through S4a, S4b open; the integrator's own OTA2 idles
xintegrator vdd 0 vcm v1 vout_idle ib2 vdd 0 0 vdd integrator

* sensor at 1.2 x nominal and x = 0.25, PM bench and wiring load
C1 elec pm 7.728p
C2 elec pm 4.637p
Cpm pm 0 2p
XCW_pm pm 0 cparasitic c=0.5p

.control
set num_threads=1
set loopnode = pm

* a failed operating point falls back to a transient one, so check that the loop holds VCM
op
let dc_error = abs(v(v1) - v(vcm))
if dc_error > 0.05
  echo "error: v1 is $&dc_error V away from VCM at the operating point"
  quit 1
end
.endc
.include loop_gain.inc
.end
