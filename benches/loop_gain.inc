* Middlebrook double injection at the loop break: Vinj from node inn to node
* $loopnode and Iinj into inn, both ac 1 in turn. Prints the phase margin.
.control
ac dec 20 1m 1g
alter Vinj acmag=0
alter Iinj acmag=1
ac dec 20 1m 1g

let tv = -ac1.v($loopnode)/ac1.v(inn)
let ti = ac2.i(vinj)/(1 - ac2.i(vinj))
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tph = cph(tloop)*180/pi
let freq = real(frequency)

* first 0 dB crossing, interpolated in log frequency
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
