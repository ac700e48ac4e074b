Watcap whole loop for six clock cycles, the loop bench's circuit, for the CPU time a cycle
.include references.inc
.include ../circuits/watcap.spice
.include sequencer_cosim.spice
.param c0=4.83p swap=20
Vtest test_source 0 0
Rtest test_source test 1k
Vpol pol_source 0 0
Rpol pol_source pol 1k
xdut vdd 0 vddd clk rst_n test pol vcm vrefp vrefn e1 e2 pm vout watcap

* fixed pairs, the second switched in during the HOLD of cycle {swap}
Vswap swap 0 pwl(0 0 {swap*period+4u} 0 {swap*period+4.01u} 1)
Vkeep keep 0 pwl(0 1 {swap*period+4u} 1 {swap*period+4.01u} 0)
Spos1 e1 e1pos keep 0 pair
Spos2 e2 e2pos keep 0 pair
Sneg1 e1 e1neg swap 0 pair
Sneg2 e2 e2neg swap 0 pair
.model pair sw vt=0.5 vh=0.01 ron=1 roff=1e12
C1pos e1pos pm {c0/(1-0.25)}
C2pos e2pos pm {c0/(1+0.25)}
C1neg e1neg pm {c0/(1+0.25)}
C2neg e2neg pm {c0/(1-0.25)}

* start 20 mV above the answer of the first pair, so a loop that never updates fails
.ic v(vout)={vdd/2+0.27} v(xdut.xintegrator.sum)={vdd/2}

* reltol 1e-4 and ngspice's default chgtol keep the PSP models clear of the step
* collapse at the clock edges (doc/failures/timestep_collapse.rst), with trtol 5.
.option method=gear reltol=1e-4 klu rshunt=1e13
.control
set num_threads=1
set xtrtol=5
save v(clk) v(vout) v(vcm) v(swap)
tran 50n 187.5u 0 200n
meas tran vout_end find v(vout) at=187u
rusage all
.endc
.end
