.subckt levelshift VDD VSS VDDD IN OUT OUTB CLR

* latch, wide pull-downs against long pmos so 1.08 V gate drive wins at 3.6 V
XMN1 OUTB IN VSS VSS sg13_hv_nmos w=1u l=0.45u
* common gate on vddd: the request's own low pulls OUT down, so no input inverter is needed
XMN2 OUT VDDD IN VSS sg13_hv_nmos w=4u l=0.45u
XMP1 OUTB OUT VDD VDD sg13_hv_pmos w=0.6u l=4u
XMP2 OUT OUTB VDD VDD sg13_hv_pmos w=0.3u l=4u

* The latch nodes are the outputs. Without vddd both pull-downs are off, and the
* caps and the stronger XMP1 then set OUTB high and OUT low during the supply ramp.
XCA OUTB VDD cap_cmim w=6u l=6u
XCB OUT VSS cap_cmim w=6u l=6u

* clear from the vddd detector, beats XMP2 at any vddd
XMC OUT CLR VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends levelshift
