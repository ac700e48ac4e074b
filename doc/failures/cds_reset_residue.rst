Reset noise not removed by the correlated double sampling
=========================================================

The CDS on C4 is meant to remove S_R's charge from Vm, its kT/C included. In the noise bench's driven transients at tt, slow_cold and fast_hot (2026-12-21, extracted sampler), 10 fC put onto PM 1 ns after S_R opens had moved V1 the wrong way when S4a opened 52 ns later. The share of V1's final step still to come at S4a was 1.20, 1.23 and 1.17, so C4 stores nothing of the reset's charge and the whole kT/C of the reset, sqrt(kT (C3 + C1 + C2 + 2 pF)) on PM, reaches Vm (``sr_residue``, 0.26 uV/rtHz at tt).

Cause: PM's jump first couples through C3 onto V1, and OTA1 has not yet turned V1 round when S4a opens, 52 to 270 ns after S_R (Design review of the architecture, R11).

Not fixed: the noise estimate counts the term in full, and the total stays well under the specification's limit and stretch goal. Opening S4a after OTA1 has settled from S_R's step, a few microseconds into SAMPLE, would remove most of it and of S_R's injection.
