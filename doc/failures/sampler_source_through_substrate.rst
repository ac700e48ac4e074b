Sampler sources tied to VSS only through the substrate
======================================================

The first drawn sampler passed the kit's KLayout LVS, but the sign-off LVS of ``signoff/sampler.toml`` (2026-12-21) failed with "the device at (29.5, 12) reaches the rest of its net only through the well or substrate". That device is a finger of XMN2 in the second folding row. The metal3 VSS trunk of the left channel stopped 0.25 um short of the first folding row's bus, so every folding and bias source reached VSS only through the substrate ties. The kit deck joins the substrate ties and the substrate into one net, so it could not see the gap.

Fix: the trunk is drawn continuously from the VSS rail to the highest VSS bus, and the sign-off LVS then passed. A source that is joined to its net only through a well or the substrate is found by the sign-off LVS, not by ``make lvs``.
