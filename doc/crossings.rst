Crossings of the specification's ranges
=======================================

The sign-off corners pair the slow process with low supply and cold, and the
fast process with high supply and heat. Some blocks are worst at a pairing
that no corner covers, so we run their shortest bench there once, outside
CI.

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
