ota1 loop gain in hold with the sensor at +20 percent and x = 0.25

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k

* electrodes sit at VOUT in hold, held by the integrator
Velec elec 0 {vdd/2}

Xbias vdd 0 ib1 ib2 bias
Vib2 vdd ib2 0
Xota1 vdd 0 vcm inn v1 ib1 ota1

* loop break at the inverting input
Vinj inn pm dc 0 ac 1
Iinj 0 inn dc 0 ac 0

* reset switch S_R closed
XSRN v1 vdd pm 0 sg13_hv_nmos w=0.5u l=0.5u
XSRP v1 0 pm vdd sg13_hv_pmos w=1u l=0.5u

* C3 and C4, with C4 on VCM through S4a
XC3 pm v1 cap_cmim w=57.7u l=57.7u
XC4 v1 vcm cap_cmim w=41.5u l=41.5u

* sensor at 1.2 x nominal and x = 0.25, PM bench and wiring load
C1 elec pm 7.728p
C2 elec pm 4.637p
Cpm pm 0 2p
XCW_pm pm 0 cparasitic c=0.5p

.control
set num_threads=1
save v(inn) v(pm) i(vinj) v(v1) v(vcm)

* a failed operating point falls back to a transient one, so check that the loop holds VCM
op
let dc_error = abs(v(v1) - v(vcm))
if dc_error > 0.05
  echo "error: v1 is $&dc_error V away from VCM at the operating point"
  quit 1
end

ac dec 20 1m 1g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1m 1g

* middlebrook double injection
let tv = -ac1.v(pm)/ac1.v(inn)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop)*180/pi
let freq = real(frequency)

let npts = length(tdb)
let k = 1
let found = 0
while k < npts
  let km = k - 1
  if found = 0
    if tdb[km] > 0
      if tdb[k] <= 0
        let frac = tdb[km]/(tdb[km] - tdb[k])
        let ugf = freq[km]*(freq[k]/freq[km])^frac
        let phase = tph[km] + frac*(tph[k] - tph[km])
        let found = 1
      end
    end
  end
  let k = k + 1
end

let dcgain = tdb[0]
echo "dc_gain_db = $&dcgain"
if found = 0
  echo "error: loop gain never crosses 0 dB"
  quit 1
end
let pm_deg = 180 + phase
echo "ugf_hz = $&ugf"
echo "phase_margin_deg = $&pm_deg"
quit 0
.endc
.end
