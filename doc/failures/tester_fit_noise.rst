Tester procedure failed good parts
==================================

The datasheet's first self-test procedure fitted Vinf + d·r^j with r free to one read in each of frames 3 to 6. On the loop model with the noise estimate's read noise (88.4 uV rms a read of VOUT) and loop noise (33.1 uV rms a update), 2,000 nominal parts gave a shift with a sigma of 8.7% of the shift, and 10.5% of them fell outside the ±15% window in one polarity or the other (``tester`` bench, 2026-12-21).

Cause: a fit with a free ratio to four points close to their limit multiplies the noise of each read many times, because the ratio and the limit trade against each other. The benches read the shift that way because their transients carry no device noise, and the procedure copied them.

Fix: the tester waits until (1 - a)^j is small and averages reads. The procedure now reads the value at rest as the mean of four reads in normal operation, waits 24 frames and takes the mean of the reads of frames 24 to 27, for each polarity, in 16.25 ms in all. On the same records the shift's sigma is 0.49% of the shift and no part falls outside the window. The mean still lacks 0.5% of the shift at the lowest loop coefficient (0.182). The ``tester_spread`` row holds the sigma to 2%.
