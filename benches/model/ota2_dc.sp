OTA2 summing node against output, open loop at DC
.include @HEADER@
.include @NETLIST@

Vdd vdd 0 {vdd}
Vcm vcm 0 {vdd/2}
Vsum sum 0 {vdd/2}

* IB1 sinks from VDD, so that only OTA2 takes the bias's current
xbias vdd 0 vdd ib2 bias
xota vdd 0 vcm sum vout ib2 ota2

* microvolts at the input matter, so the tolerances are far below the loop's
.option reltol=1e-7 vntol=1e-10

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
dc Vsum @START@ @STOP@ @STEP@
wrdata ota2_dc.dat v(sum) v(vout)
.endc
.end
