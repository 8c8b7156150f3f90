# Lone lector cell failed the buried-layer rules

After the PMOS LECTOR devices grew to 0.3/0.5 um, layout/draw_array.py was changed to draw them, and the lone lector_cell view failed DRC with one NBL.b error (nBuLay space or notch under 1.5 um). The array and ref6t_cell stayed clean.

Cause: the kit's deck derives a buried layer from every n-well, shrunk by 1.5 um and grown by 0.5 um, so a well more than about 3 um tall gets one. The longer PMOS stack made the lone cell's well 3.035 um tall, just over that. The buried layer it grew was a thin sliver, and the n-well tie's PCell draws its own nBuLay beside it, so the two met in a notch. Squaring the well off over the cell and tie strip only turned the notch into a neck under 1 um (NBL.a). In the array, mirrored rows share one well about 6 um tall, which covers the tie's nBuLay, so the array never showed it.

Fix: the lone view (alone() in layout/draw_array.py) draws one n-well rectangle over the cell and its tie strip that reaches 1 um past the tie's nBuLay, as the array's shared wells do. Its buried layer is then one rectangle, and `signoff run signoff/bitcell_array.toml` is clean. The checked area of the lone cells grew with that well (64.051 um2 for lector_cell, 47.665 um2 for ref6t_cell). The tile pitch and the array are unchanged.
