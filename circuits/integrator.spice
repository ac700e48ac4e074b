.subckt integrator VDD VSS VCM V1 VOUT IB A AB B BB

* correlated double sampling capacitor, 41.55 um square for 2.59 pF so that a = 0.25
XC4 X V1 cap_cmim w=41.55u l=41.55u

* s4a to vcm, s4b to the summing node, minimum-charge transmission gates
XS4AN X A VCM VSS sg13_hv_nmos w=0.5u l=0.5u
XS4AP X AB VCM VDD sg13_hv_pmos w=1u l=0.5u
XS4BN X B SUM VSS sg13_hv_nmos w=0.5u l=0.5u
XS4BP X BB SUM VDD sg13_hv_pmos w=1u l=0.5u

* hold integrator, cf = 20 pF as four 5 pF units
xota VDD VSS VCM SUM VOUT IB ota2
XCF1 SUM VOUT cap_cmim w=57.7u l=57.7u
XCF2 SUM VOUT cap_cmim w=57.7u l=57.7u
XCF3 SUM VOUT cap_cmim w=57.7u l=57.7u
XCF4 SUM VOUT cap_cmim w=57.7u l=57.7u

* wiring and cf bottom plates
XCW_x X VSS cparasitic c=20f
XCW_sum SUM VSS cparasitic c=30f
XCW_vout VOUT VSS cparasitic c=400f
.ends integrator
