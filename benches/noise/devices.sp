Watcap noise bench: thermal noise of an rppd resistor and of closed sg13_hv switches
.include @HEADER@

* Each device joins a quiet node to an open test node, which a noiseless 1 TOhm
* holds at DC, so that the test node shows the device's own noise across its own
* resistance.
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vhigh high 0 {vdd/2+1}
Vlow low 0 {vdd/2-1}

* OTA2's zero resistor
XR rppd mid 0 rppd w=0.5u l=42u b=9
Rdc_rppd rppd mid 1e12 noisy=0

* S_R, S4a and S4b at VCM
XSRN sr vdd mid 0 sg13_hv_nmos w=0.5u l=0.5u
XSRP sr 0 mid vdd sg13_hv_pmos w=1u l=0.5u
Rdc_sr sr mid 1e12 noisy=0

* electrode switches at VCM (EO), VREFP and VREFN (ER)
XEON eo vdd mid 0 sg13_hv_nmos w=1u l=0.5u
XEOP eo 0 mid vdd sg13_hv_pmos w=2u l=0.5u
Rdc_eo eo mid 1e12 noisy=0
XERPN erp vdd high 0 sg13_hv_nmos w=1u l=0.5u
XERPP erp 0 high vdd sg13_hv_pmos w=2u l=0.5u
Rdc_erp erp high 1e12 noisy=0
XERNN ern vdd low 0 sg13_hv_nmos w=1u l=0.5u
XERNP ern 0 low vdd sg13_hv_pmos w=2u l=0.5u
Rdc_ern ern low 1e12 noisy=0

* the weak half of each reference switch alone
XHN hn vdd high 0 sg13_hv_nmos w=1u l=0.5u
Rdc_hn hn high 1e12 noisy=0
XLP lp 0 low vdd sg13_hv_pmos w=2u l=0.5u
Rdc_lp lp low 1e12 noisy=0

@SOURCES@
.control
set num_threads=1
op
@RUNS@
.endc
.end
