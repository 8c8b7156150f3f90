# The 45 degree rotation fails on LECTOR transfer curves

The first extractor turned both butterfly curves by 45 degrees and took the widest gap between them in each eye. That needs each curve to stay single-valued after the turn, which holds only while the output never rises as fast as the input. The lector_cell curves are not monotonic. At ss_cold the high output sags to about 0.98 V while the input sits near the lifted ground and climbs back to vdd as the input rises, and the low output climbs from 0.26 V to 0.45 V as the input approaches vdd. The turned curve folds back on itself, so the extractor rejected every ss_cold run.

The extractor now searches for the largest square directly. A square fits in the q-low eye when its top edge stays below qb(q) and its left edge stays right of q(qb) over its whole span, which holds for curves of any shape. The same humps add a pair of crossings beside a stable point in some mismatch samples (10 of 50 at ss_cold), and splitting the eyes at the first metastable crossing read those samples as 0 mV. The eyes are now split at the metastable crossing nearest the diagonal, and every lobe on one side counts for that state.
