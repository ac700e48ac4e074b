Sampler schematic as the LVS decks read it
==========================================

The kit's KLayout LVS of the first drawn sampler (``make lvs``, 2026-12-21) reported "Netlists don't match" with an empty schematic. The deck reads devices only from M and C lines, and the project's schematics name every kit device as a subcircuit call (``XSRN ... sg13_hv_nmos``). Fix: ``make lvs`` writes ``build/layout/sampler.cdl`` with those lines renamed and the estimated wire loads dropped.

The sign-off LVS of the same layout (``signoff run signoff/sampler.toml``) failed because the schematic held ideal elements: OTA1's estimated wire loads, which the sampler reached through its ``ota1`` instance. Those loads must stay on the OTA1 that the OTA1 and OTA2 stability benches simulate alone. Fix: ``circuits/ota1.spice`` holds the devices as ``ota1_core``, which exposes the internal nets, and ``ota1`` adds the wire loads around it. The sampler instances ``ota1_core``, which both configurations list as a cell with that file as its schematic, because sign-off reads only the subcircuit of each listed cell's own name.
