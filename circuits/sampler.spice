.subckt sampler VDD VSS VCM PM V1 IB R RB M MB MC MCB

* charge integrator
xota VDD VSS VCM PM V1 IB ns fl fr pg pl pr vbn vbnc vbpc nc nd pc ota1_core
* 57.7 um square, 5.0 pF, bottom plate on the low-impedance output
XC3 PM V1 cap_cmim w=57.7u l=57.7u

* reset switch s_r, small to keep its injection well under the cds residue
XSRN PM R V1 VSS sg13_hv_nmos w=0.5u l=0.5u
XSRP PM RB V1 VDD sg13_hv_pmos w=1u l=0.5u

* proof mass to vss in force, weak so that PM moves at about 25 mV/ns and the electrodes stay inside the rails
XSM PM M VSS VSS sg13_hv_nmos w=0.3u l=1u

* Strong S_M, closed by MB low about 200 ns after S_M, when PM has come down. OTA1 rails
* in FORCE and drives its output current through S_R, which lifts PM to 19.9 mV on S_M
* alone at tt; 2u/0.45u is 15 times S_M's W/L, so PM stays near 1.4 mV.
XSMS PM ms VSS VSS sg13_hv_nmos w=2u l=0.45u
* local inverter, so that MB high (HOLD in every bench that ties it) keeps it open
XSMIN ms MB VSS VSS sg13_hv_nmos w=0.3u l=1u
XSMIP ms MB VDD VDD sg13_hv_pmos w=0.3u l=1u

* precharge to vcm, about 25 mV/ns on PM and within 0.06 mV of VCM after the 1 us precharge
XSMCN PM MC VCM VSS sg13_hv_nmos w=0.6u l=0.5u
XSMCP PM MCB VCM VDD sg13_hv_pmos w=2u l=0.5u

.ends sampler
