Short between fr and vbnc in the sampler layout
===============================================

The kit's KLayout LVS of an early sampler layout (2026-12-21) extracted OTA1's cascode gate bias ``vbnc`` and the folding node ``fr`` as one net. The metal4 joins between the two halves of the middle routing channel had been drawn with a via2 pad at each trunk as well as the via3. The pad of the ``vbnc`` join sat on the metal2 ``fr`` bus of the upper input-pair row, which crosses that trunk at the same height.

Fix: a join gets a via3 only, so nothing of it lies on metal2. KLayout LVS and the sign-off LVS then matched.
