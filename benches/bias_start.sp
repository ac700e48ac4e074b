Watcap bias start-up from its core-off state and after a supply dip
.param dip=200u

* steady supply, dipping to 0.4 V for 10 us
Vdd vdd 0 pwl(0 {vdd} {dip} {vdd} {dip+1u} 0.4 {dip+11u} 0.4 {dip+12u} {vdd})

.include ../circuits/bias.spice
xdut vdd 0 ib1 ib2 bias

* bias diodes and mirror gates of ota1 and ota2
XPB1 ib1 ib1 vdd vdd sg13_hv_pmos w=2u l=4u
XPM1 0 ib1 vdd vdd sg13_hv_pmos w=2u l=4u m=12
XPB2 ib2 ib2 vdd vdd sg13_hv_pmos w=2u l=4u
XPM2 0 ib2 vdd vdd sg13_hv_pmos w=2u l=4u m=15
XCW_ib1 ib1 0 cparasitic c=30f
XCW_ib2 ib2 0 cparasitic c=30f

* a copy on a steady supply gives the running value at this corner
Vsteady steady 0 {vdd}
xrunning steady 0 rib1 rib2 bias
XRB1 rib1 rib1 steady steady sg13_hv_pmos w=2u l=4u
XRB2 rib2 rib2 steady steady sg13_hv_pmos w=2u l=4u

* The core is held off while the operating point is found, and released at the
* start of the transient.
.ic v(xdut.vn)=0 v(xdut.vp)={vdd} v(xdut.nres)=0
.option method=gear reltol=1e-4
.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.nres) v(xrunning.nres)
tran 20n 400u 0 100n
let vres = v(xdut.nres)
let vres_running = v(xrunning.nres)
wrdata bias_start.dat v(vdd) vres vres_running
.endc
.end
