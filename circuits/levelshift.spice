.subckt levelshift VDD VSS VDDD IN OUT OUTB

* input complement on vddd
XMIN inb IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMIP inb IN VDDD VDDD sg13_hv_pmos w=1u l=0.45u

* latch, wide pull-downs against long pmos so 1.08 V gate drive wins at 3.6 V
XMN1 nodea IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN2 nodeb inb VSS VSS sg13_hv_nmos w=4u l=0.45u
XMP1 nodea nodeb VDD VDD sg13_hv_pmos w=0.6u l=4u
XMP2 nodeb nodea VDD VDD sg13_hv_pmos w=0.3u l=4u

* Without vddd both pull-downs are off. The caps and the stronger XMP1 then set nodea
* high and nodeb low during the supply ramp, so OUT reads 0.
XCA nodea VDD cap_cmim w=6u l=6u
XCB nodeb VSS cap_cmim w=6u l=6u

* outputs, one gate each
XMON OUT nodea VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMOP OUT nodea VDD VDD sg13_hv_pmos w=0.6u l=0.45u
XMBN OUTB nodeb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMBP OUTB nodeb VDD VDD sg13_hv_pmos w=0.6u l=0.45u

XCW_inb inb VSS cparasitic c=3f
XCW_nodea nodea VSS cparasitic c=4f
XCW_nodeb nodeb VSS cparasitic c=4f
.ends levelshift
