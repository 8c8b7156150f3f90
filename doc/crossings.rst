Crossings of the specification's ranges
=======================================

The sign-off corners pair the slow process with low supply and cold, and the
fast process with high supply and heat. Some blocks are worst at a pairing
that no corner covers, so we run their shortest bench there once, outside
CI.

Each block's shortest bench
---------------------------

``make crossings`` runs hold_snm (lector_cell, 50 mismatch samples),
sa_offset (sense_amp, 50 samples), footed_ground (the array's footer and
clamp, a DC sweep) and read_access (the whole macro with the logic's delay
line, which holds every column block and the word-line drivers) at six
crossings: ss at 125 C, ff at -40 C, fs at -40 C and sf at 125 C, each at the
corner's own supply, and the slow corner at 1.32 V and the fast corner at
1.08 V. hold_snm runs at the 1.08 V of its row, except in the case at
1.32 V, where the supply is the point of the run. The macro
has no kit resistor or capacitor of its own (vref's 1 kOhm and 1 pF belong to
the testbench), so there is no crossing of passives against transistors to
run. Every figure below is from ``signoff sim signoff/leoretain.toml
hold_snm sa_offset footed_ground read_access --corner CORNER --at NAME=VALUE``
on 2026-12-26, with the extracted array in read_access and footed_ground and
the cell schematics in hold_snm and sa_offset.

.. list-table::
   :header-rows: 1

   * - Crossing
     - hold_snm, worst of 50
     - sa_offset sigma, mean
     - footed_ground
     - read_access
   * - ss, 1.08 V, 125 C
     - 128.1 mV
     - 7.78 mV, 1.07 mV
     - 0.075 V
     - 3.350 ns
   * - ff, 1.32 V, -40 C
     - 153.4 mV
     - 7.46 mV, 0.16 mV
     - 0.134 V
     - 1.514 ns
   * - fs, 1.08 V, -40 C
     - 235.3 mV
     - 7.41 mV, 1.25 mV
     - 0.112 V
     - 2.430 ns
   * - sf, 1.08 V, 125 C
     - 86.3 mV
     - 7.36 mV, 0.40 mV
     - 0.087 V
     - 2.822 ns
   * - ss, 1.32 V, -40 C
     - 194.5 mV (at 1.32 V)
     - 7.90 mV, 0.71 mV
     - 0.187 V
     - 1.899 ns
   * - ff, 1.08 V, 125 C
     - 127.5 mV
     - 7.49 mV, 0.26 mV
     - 0.088 V
     - 2.433 ns
   * - limit
     - at least 80 mV
     - at most 15 mV, within 10 mV
     - at most 0.25 V
     - at most 5 ns

Every block holds its rows at every crossing, and every read latched its
value. Three crossings come closest to a limit. The hold noise margin at sf
and 125 C is 86.3 mV against 80 (sample 6, the same sample that is worst at
ff_hot), the least of any case run, where the sf process, heat and the
0.25 V cell ground come together. The read access at ss and 125 C is
3.35 ns, the longest of any case run, because the delay line is slower hot
than cold at 1.08 V. The footed ground at ss, 1.32 V and -40 C settles at
0.187 V, the highest of any case run, against 0.25 V. All are met, and none
is a sign-off corner, so CI does not hold them.

Footed ground at sf, 1.08 V, 125 C
----------------------------------

In retention the cells' ground settles where the cells' leakage meets the
off footer and the diode clamp. The sf process makes the PMOS pull-ups leak
more against the NMOS footer and clamp, and heat raises every leakage, so sf
at 125 C is where the ground could rise furthest. ``make crossings`` runs
the footed_ground bench (a DC sweep of the ground, see
doc/failures/footed-ground-transient-fallback.md) at the sf_cold corner with
the temperature moved to 125 C.

.. list-table::
   :header-rows: 1

   * - Case
     - All 0
     - All 1
     - Limit
   * - sf, 1.08 V, 125 C
     - 0.0869 V
     - 0.0864 V
     - 0.25 V
   * - sf, 1.08 V, -40 C (sf_cold, for comparison)
     - 0.1618 V
     - 0.1603 V
     - 0.25 V

Both figures are from the schematic (``signoff sim signoff/leoretain.toml
footed_ground --corner sf_cold --at temp=125``, and the same without
``--at``). The hot crossing sits lower than the cold corner and well under
the bound, and at both every cell's low node stayed under half of vdd.
