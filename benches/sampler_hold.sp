sampler loop gain in hold with the sensor at +20 percent and x = 0.25

* supplies, and VCM with the ac drive on the pair's positive input
Vdd vdd 0 {vdd}
Vcm vcm_src 0 dc {vdd/2} ac 1
Rcm vcm_src vcm 1k
* C4's plate and the electrodes sit on a quiet copy of VCM
Vref ref_src 0 {vdd/2}
Rref ref_src ref 1k
Velec elec 0 {vdd/2}

* the bias block is not part of this configuration, so its schematic is read here
.include $ROOT/circuits/bias.spice
Xbias vdd 0 ib1 ib2 bias
Vib2 vdd ib2 0

* hold: S_R closed, S_M and S_MC open
Vr r 0 {vdd}
Vrb rb 0 0
Vm m 0 0
Vmb mb 0 {vdd}
Vmc mc 0 0
Vmcb mcb 0 {vdd}
Xdut vdd 0 vcm pm v1 ib1 r rb m mb mc mcb sampler

* C4 through S4a, the sensor at 1.2 x nominal and x = 0.25, the PM pad and its wire
XC4 ref v1 cap_cmim w=41.55u l=41.55u
C1 elec pm 7.728p
C2 elec pm 4.637p
Cpm pm 0 2p
XCW_pm pm 0 cparasitic c=0.5p

.control
set num_threads=1
save v(vcm) v(pm) v(v1)

* a failed operating point falls back to a transient one, so check that the follower holds VCM
op
let dc_error = abs(v(v1) - v(vcm))
if dc_error > 0.05
  echo "error: v1 is $&dc_error V away from VCM at the operating point"
  quit 1
end

ac dec 20 1m 1g

* The loop is closed inside the block (S_R and C3 from V1 to PM), so the return ratio is
* taken from the node voltages: PM = T (VCM - PM) for an amplifier that sees only VCM - PM.
let tloop = v(pm)/(v(vcm) - v(pm))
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
