VDDD detector against the level shifters' own clearing limit, vddd stepped from 0.55 to 0.80 V
.include ../circuits/levelshift.spice
.include ../circuits/vdddet.spice
.include ../circuits/bias.spice

* Each step sets both shifters at 1.2 V, drops vddd to its level and then asks them
* to clear. xfree clears on its own, xheld also takes the detector's clear.
Vdd vdd 0 {vdd}
Vdet vdd vdd_det 0
Vddd vddd 0 pwl(0 0 5u 0 6u 1.2 10u 1.2 10.1u 0.55 30u 0.55 30.1u 1.2 40u 1.2 40.1u 0.56
+ 60u 0.56 60.1u 1.2 70u 1.2 70.1u 0.57 90u 0.57 90.1u 1.2 100u 1.2 100.1u 0.58
+ 120u 0.58 120.1u 1.2 130u 1.2 130.1u 0.59 150u 0.59 150.1u 1.2 160u 1.2 160.1u 0.60
+ 180u 0.60 180.1u 1.2 190u 1.2 190.1u 0.61 210u 0.61 210.1u 1.2 220u 1.2 220.1u 0.62
+ 240u 0.62 240.1u 1.2 250u 1.2 250.1u 0.63 270u 0.63 270.1u 1.2 280u 1.2 280.1u 0.64
+ 300u 0.64 300.1u 1.2 310u 1.2 310.1u 0.65 330u 0.65 330.1u 1.2 340u 1.2 340.1u 0.66
+ 360u 0.66 360.1u 1.2 370u 1.2 370.1u 0.67 390u 0.67 390.1u 1.2 400u 1.2 400.1u 0.68
+ 420u 0.68 420.1u 1.2 430u 1.2 430.1u 0.69 450u 0.69 450.1u 1.2 460u 1.2 460.1u 0.70
+ 480u 0.70 480.1u 1.2 490u 1.2 490.1u 0.71 510u 0.71 510.1u 1.2 520u 1.2 520.1u 0.72
+ 540u 0.72 540.1u 1.2 550u 1.2 550.1u 0.73 570u 0.73 570.1u 1.2 580u 1.2 580.1u 0.74
+ 600u 0.74 600.1u 1.2 610u 1.2 610.1u 0.75 630u 0.75 630.1u 1.2 640u 1.2 640.1u 0.76
+ 660u 0.76 660.1u 1.2 670u 1.2 670.1u 0.77 690u 0.77 690.1u 1.2 700u 1.2 700.1u 0.78
+ 720u 0.78 720.1u 1.2 730u 1.2 730.1u 0.79 750u 0.79 750.1u 1.2 760u 1.2 760.1u 0.80
+ 780u 0.80 780.1u 1.2 800u 1.2 800.1u 0 820u 0)

* request from 8 us before each drop to 1 us after it, kit cells on vddd, host through 1 kohm
Vreq req_source 0 pulse(0 1.2 2u 5n 5n 9u 30u)
Rreq req_source req 1k
xreq req_n req vddd 0 sg13g2_inv_1
xreqb in req_n vddd 0 sg13g2_inv_1
XCW_in in 0 cparasitic c=40f

xfree vdd 0 vddd in free freeb 0 levelshift
xheld vdd 0 vddd in held heldb clear levelshift
xdet vdd_det 0 vddd ib1 clear good vdddet

* bias with the amplifiers' input diodes as its load
xbias vdd 0 ib1 ib2 bias
XMPB1 ib1 ib1 vdd vdd sg13_hv_pmos w=2u l=4u
XMPB2 ib2 ib2 vdd vdd sg13_hv_pmos w=2u l=4u

* phase generator inputs, and the other three shifters on clear
XCW_free free 0 cparasitic c=20f
XCW_freeb freeb 0 cparasitic c=20f
XCW_held held 0 cparasitic c=20f
XCW_heldb heldb 0 cparasitic c=20f
XCW_clear clear 0 cparasitic c=50f
XCW_good good 0 cparasitic c=20f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(vddd) v(in) v(free) v(held) v(clear) v(good) i(vdet)
tran 20n 820u 0 100n
let th = mean(v(vdd))/2

* set before each drop, and 10 us after the request ends at the low level
let levels = 26
let own_min = 1
let trip = 0
let unsafe = 0
let set_misses = 0
let k = 0
while k < levels
  let tdrop = 10.1u + k*30u
  let tset = tdrop - 0.2u
  let tchk = tdrop + 11u
  let vk = 0.55 + 0.01*k
  meas tran sset find v(held) at=$&tset
  meas tran sfree find v(free) at=$&tchk
  meas tran sheld find v(held) at=$&tchk
  meas tran sclear find v(clear) at=$&tchk
  let set_misses = set_misses + (sset lt th)
  let unsafe = unsafe + (sheld gt th)
  if sfree lt th
    if vk lt own_min
      let own_min = vk
    end
  end
  if sclear gt th
    if vk gt trip
      let trip = vk
    end
  end
  let k = k + 1
end
let margin_mv = 1e3*(trip - own_min)

* supply current with vddd present and with vddd lost
meas tran det_on avg i(vdet) from=785u to=799u
meas tran det_off avg i(vdet) from=805u to=820u
meas tran clear_off min v(clear) from=805u to=820u
let current_na = 1e9*max(abs(det_on), abs(det_off))
let lost_errors = clear_off lt th

echo "unsafe_levels = $&unsafe"
echo "set_misses = $&set_misses"
echo "own_clear_min_v = $&own_min"
echo "trip_v = $&trip"
echo "trip_margin_mv = $&margin_mv"
echo "current_na = $&current_na"
echo "lost_errors = $&lost_errors"
.endc
.end
