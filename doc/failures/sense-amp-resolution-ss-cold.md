# Sense amplifier resolution at ss_cold

With 35 mV of input at ss_cold (1.08 V, -40 C) the sense amplifier needs 0.71 ns from sae to q at half supply, against the 0.5 ns that the access budget gives the latch. The low latch node crosses half supply after 0.45 ns and q follows 0.25 ns later.

Three parts add up. The enable sequence takes four gates from sae to tail_on (0.28 ns), because the isolation gate needs the inverse of sae and the tail must wait one more inversion after it. At 1.08 V the NMOS and PMOS thresholds add up to about 0.95 V, so once both latch nodes have fallen to about 0.55 V every latch device is barely on and the last part of the decision crawls with a time constant near 90 ps. The q inverter can only pull its 14 fF up once the low node is well below 0.5 V, and its PMOS hangs from a header that leakage keeps small.

We swept the latch, tail, header and output sizes at a fixed idle current of 6 nA at ff_hot and found nothing below 0.68 ns. Feeding the outputs and the tail driver straight from vdd with short PMOS reaches 0.55 ns but leaks 46 nA. An ideal tail step with the outputs on vdd still needs 0.28 ns from the tail to q. The block therefore stays at 0.71 ns, which takes 0.21 ns of the 1.5 ns delay-line margin in the read access budget.
