ota2 loop gain in hold with 27 pF on the output and the sampler holding PM

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k

Xbias vdd 0 ib1 ib2 bias
Xota1 vdd 0 vcm pm v1 ib1 ota1
Xota2 vdd 0 vcm inn vout ib2 ota2

* loop break at the summing node
Vinj inn sum dc 0 ac 1
Iinj 0 inn dc 0 ac 0

* Cf as four units, and a DC path that is open above about 10 Hz
XCF1 sum vout cap_cmim w=57.7u l=57.7u
XCF2 sum vout cap_cmim w=57.7u l=57.7u
XCF3 sum vout cap_cmim w=57.7u l=57.7u
XCF4 sum vout cap_cmim w=57.7u l=57.7u
Rdc sum vout 1e9
XCW_sum sum 0 cparasitic c=0.1p

* bench load and both electrodes on VOUT
Cload vout 0 10p
Ce1 vout 0 2p
Ce2 vout 0 2p

* sensor at 1.2 x nominal and x = 0.25 from VOUT to PM
C1 vout pm 7.728p
C2 vout pm 4.637p
Cpm pm 0 2p
XCW_pm pm 0 cparasitic c=0.5p

* sampler in hold: S_R closed, C3, C4 on VCM
XSRN v1 vdd pm 0 sg13_hv_nmos w=0.5u l=0.5u
XSRP v1 0 pm vdd sg13_hv_pmos w=1u l=0.5u
XC3 pm v1 cap_cmim w=57.7u l=57.7u
XC4 v1 vcm cap_cmim w=41.5u l=41.5u

.control
set num_threads=1
save v(inn) v(sum) i(vinj) v(vout) v(vcm)

* a failed operating point falls back to a transient one, so check that the loop holds VCM
op
let dc_error = abs(v(vout) - v(vcm))
if dc_error > 0.05
  echo "error: vout is $&dc_error V away from VCM at the operating point"
  quit 1
end

ac dec 20 1m 1g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1m 1g

* middlebrook double injection
let tv = -ac1.v(sum)/ac1.v(inn)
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
