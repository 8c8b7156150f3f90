# Hold noise margin at ff_hot with a 0.15 um NMOS LECTOR device

With the NMOS LECTOR transistor at the minimum width (0.15/0.13 um), the hold_snm bench (50 mismatch samples, 1.08 V, cell ground at 0.25 V) gave a worst sample of 79.9 mV at ff_hot against the 80 mV row; the other corners passed.

Cause: the LECTOR NMOS sits in series with the pull-down of the inverter that holds the low node. At minimum width its mismatch and its on-resistance lift the low node, which flattens the transfer curve of that inverter. At ff_hot the pull-ups are strongest against it.

Fix: the NMOS LECTOR device is 0.3/0.13 um, as wide as the pull-down. The worst sample at ff_hot rose to 95.9 mV (schematic, `signoff sim signoff/leoretain.toml hold_snm --corner ff_hot`). The hold ratio moved from 1.07 to 1.12 with it; doc/lct_sweep.rst has both points and doc/attempts/ the three recorded sizing attempts.
