Release run
===========

``signoff run signoff/leoretain.toml --release`` was run once, on a clean
clone of main at commit 30d5b3e (the commit that CI passed, see the
datasheet) after ``make all``, on 2026-12-26. It ran the whole macro's rows
at every corner and the planted faults, as ``make test`` does, with the
release bars.

The verdict is SIGNOFF OPEN, with exit status 0. The spec check passed 23 of
its 24 items. The one open item is hold_ratio (1.05983 at ff_hot against at
most 0.6), which is recorded as out of reach with its three attempts, so it
stands on signoff/pending and may stand at a release. All four planted faults
of the macro were caught. Every figure of this run equals the CI run's, row
by row and corner by corner (spec/values.csv of both runs compared), because
every bench has fixed seeds. The macro is not signed off while hold_ratio is
open.

The run's output, as it printed it:

.. code-block:: text

   signoff 1.6c: leoretain (models, ihp-sg13g2); logs in build/signoff/leoretain
   N/A   lock         there is no ../shared/lock, so nothing was compared
   N/A   reference    no Liberty is given, and [[spec]] rows judge the model: the macro is an analog and memory block judged by its own ngspice benches against this table, and has no Liberty view
   N/A   liberty      no Liberty is given, and [[spec]] rows judge the model: the macro is an analog and memory block judged by its own ngspice benches against this table, and has no Liberty view
   N/A   logic        no Liberty is given, and [[spec]] rows judge the model: the macro is an analog and memory block judged by its own ngspice benches against this table, and has no Liberty view
   N/A   arcs         no Liberty is given, and [[spec]] rows judge the model: the macro is an analog and memory block judged by its own ngspice benches against this table, and has no Liberty view
   N/A   rebuilt      no [[rebuilt]] view is listed
   OPEN  spec         23 of 24 items passed, 3216 s
           fail hold_ratio: 1.05983 (at most 0.6) at ff_hot [open: 1.060 at ff_hot on the schematic against 0.6 (CI, cell with 0.3/0.5 um PMOS LECTOR devices), out of reach: LECTOR saves only the DIBL of the off pull-down on sg13_lv. Three recorded attempts, best 1.033 (doc/attempts/hold_ratio_1.md to _3.md)]
           note: retention_current: the specification states retention at the fast corner, 1.32 V and 125 C, where leakage is highest
           note: sg13g2_inv_1, wl_driver, write_driver, sense_timing, precharge and 21 more: simulated from the SPICE netlist, with no layout extracted
           note: hold_ratio: the specification states the ratio at the retention corner, fast, 1.32 V and 125 C
           note: lector_cell, ref6t_cell, sg13g2_inv_1: simulated from the SPICE netlist, with no layout extracted
           note: hold_ratio is unmet and recorded as out of reach: doc/attempts/hold_ratio_*.md
           note: read_access: the specification states access at the slow corner, 1.08 V and -40 C
           note: sg13g2_inv_1, wl_driver, sense_timing, precharge, write_driver and 21 more: simulated from the SPICE netlist, with no layout extracted
           note: lector_cell: simulated from the SPICE netlist, with no layout extracted
           note: sg13g2_inv_4, sense_timing, sense_amp, sg13g2_inv_1: simulated from the SPICE netlist, with no layout extracted
           note: supply_current: the specification states supply current at typical, 1.2 V and 27 C
           note: sg13g2_inv_1, wl_driver, sense_timing, precharge, write_driver and 9 more: simulated from the SPICE netlist, with no layout extracted
           note: model_access_error: the specification compares the model with the transistors at typical
           note: function_typical: the whole macro is first shown working at typical alone
           note: logic_failures: the logic bench is an event simulation that no corner bears on
           note: logic_checks: the logic bench is an event simulation that no corner bears on
           note: reset_unknowns: the reset test is an event simulation that no corner bears on
           note: flow_setup_slack_slow: the flow times its own slow and fast Liberty corners in one run
           note: flow_hold_slack_slow: the flow times its own slow and fast Liberty corners in one run
           note: flow_setup_slack_fast: the flow times its own slow and fast Liberty corners in one run
           note: flow_hold_slack_fast: the flow times its own slow and fast Liberty corners in one run
           note: flow_violations: the flow's routing result does not depend on a SPICE corner
           note: stretch row retention_current_stretch, missed on the schematic: 0.797258 uA (at most 0.7) at ff_hot
           note: stretch row hold_ratio_stretch, missed on the schematic: 1.05983 (at most 0.3) at ff_hot
           note: sg13g2_inv_1, wl_driver, sense_timing, precharge, write_driver and 2 more: simulated from the SPICE netlist, with no layout extracted
           note: retention_readback: the transient reaches a settled footed ground only where leakage is high; the other corners take their ground from the footed_ground bench
           note: read_after_write: the rising storage node is restored slowest at the slow corner, 1.08 V and -40 C
           note: sg13g2_inv_1, sg13g2_tielo, sg13g2_or2_1, sg13g2_dlygate4sd3_1, sg13g2_or3_1 and 10 more: simulated from the SPICE netlist, with no layout extracted
           note: commands that simulate no corner: logic (an event simulation of the RTL and its synthesised netlist on the kit's zero-delay cell models, which no process, supply or temperature corner bears on), flow (the flow times its own slow and fast Liberty corners in one run)
           note: the project's own commands, whose figures are taken as printed: model, logic, flow
   N/A   goals        no [[goal]] has a bound
   PASS  faults       4 of 4 items passed, 754 s
   SIGNOFF OPEN leoretain (not signed off): 1 passed; open: spec; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
