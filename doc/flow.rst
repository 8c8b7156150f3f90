Stock flow on leoretain_ctrl
============================

leoretain_ctrl is placed and routed by the stock OpenROAD-flow-scripts flow
on the ihp-sg13g2 platform, from rtl/leoretain_ctrl.sv to a routed block with
fill cells and metal fill. The flow's own Yosys reads the RTL through slang
and flattens it. The keep attributes of the RTL hold the kit cells that drive
or read the analog blocks, so the flow's netlist has the same cells there as
the SPICE view from rtl/synth.tcl.

``flow/run.sh [FOLDER]`` runs the flow in FOLDER (the bench's run folder under
signoff, build/flow by hand), never in ``$FLOW_HOME``. It then times the
finished block in one openroad run per corner (flow/slack.tcl), each with
only that corner's Liberty, the extracted SPEF and flow/constraint.sdc, and
flow/figures.py prints the figures. The ``flow`` bench in
signoff/leoretain.toml runs the script. A whole run takes about 70 s on two
cores. tests/test_flow_slack.py checks the timing step on a tiny block with
exact delays, and tests/test_flow_figures.py checks the parser.

Settings
--------

flow/config.mk holds the settings. Those that differ from the platform's
defaults are listed here.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow fast, with slow_1p08V_125C and fast_1p32V_m40C
     - The flow repairs both corners, not only the typical one.
   * - DIE_AREA, CORE_AREA
     - 150 x 150 um, core 20 to 130 um
     - The platform's power ring wants a core of 100 um or more, 20 um
       inside the die.
   * - PLACE_DENSITY
     - 0.5
     - The block is small and the core is set by the power ring.
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment
       0.3
     - The platform's tracks miss the cells' grid.
   * - DONT_USE_CELLS
     - the platform's list, sg13g2_dlygate* and sg13g2_sdf*
     - Delay cells can pass for buffers. rtl/synth.tcl leaves out the same
       cells.
   * - DONT_BUFFER_PORTS
     - 1
     - The analog blocks must see the RTL's own kit cell at each port.
   * - PRE_FLOORPLAN_TCL, POST_RESIZE_TCL
     - flow/keep_cells.tcl
     - Kit cells are set dont_touch (see below).
   * - GPL_TIMING_DRIVEN, SKIP_BUFFER_REMOVAL
     - 0, 1
     - Both would remove kit buffers and delay cells that are not yet
       dont_touch.
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The Liberty fanout limit of 8 also binds the clock tree.
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, flow/post_cts.tcl
     - The SDC is read again once the tree is built, so that port budgets
       count from the registers' clock arrival, and timing is repaired after
       that.
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 0.1 ns each
     - Repair aims a little past zero.
   * - FILL_CELLS, USE_FILL
     - sg13g2_fill_1 sg13g2_fill_2, 1
     - Decap cells break rule M1.b.
   * - OR_SEED, NUM_CORES
     - 42, 2
     - Fixed seed, and two cores so that CI's other runs keep theirs.

Kept kit cells
--------------

The 96 kit cells that drive or read the analog blocks are set dont_touch, so
the resizer can buffer the nets between them but never swaps, resizes or
removes one. write_go and read_go have 50 and 19 loads, and OpenROAD cannot
buffer a net whose loads are dont_touch, so a kit cell on such a net stays
free until the resizer has buffered it. flow/figures.py fails the run if any
of the 96 cells is missing, has another cell type than after synthesis, or is
not dont_touch at the end. The clock inverter u_clk_inv is left to the tree
builder, which replaces it with one clone beside each falling-edge register.
doc/failures/flow-kept-cells.md has the details.

Timing constraints
------------------

flow/constraint.sdc sets a 20 ns clock (50 MHz), 0.2 ns of setup and
0.05 ns of hold uncertainty, and 5% derates, early 0.95 and late 1.05, on
cells and nets. Inputs are driven by sg13g2_buf_4. Outputs carry 10 fF,
except pre_b, wen, samp, sae and foot, which cross all sixteen columns and
carry 50 fF.

The port budgets of the logic side count from the mean clock arrival at the
registers once the tree is built (``at_mean_arrival`` of signoff's sdc.tcl),
so that hold repair does not have to make up the tree's latency at every
input. ce, we, addr and din arrive 4 ns after the edge at the latest, and
dout must be valid 4 ns before the next rising edge.

The paths that do not fit a plain cycle are listed below with their
constraint. Each one also has its reason in the SDC.

.. list-table::
   :header-rows: 1

   * - Path
     - Constraint
     - Reason
   * - rst_n, ret to registers and foot
     - set_max_delay 5 ns, no hold check
     - Both are asynchronous. rst_n only reaches the two-stage reset
       synchroniser, and ret clears the retention guard at once while its
       release is retimed by the next rising edge.
   * - sa_q to the data-out register, setup
     - input delay 8.5 ns after the rising edge
     - The budget for a settled sense output. The register takes it at the
       falling edge.
   * - sa_q to the data-out register, hold
     - input delay 1.0 ns after the falling edge at the registers (-min)
     - sa_q only moves once sae has fallen, which follows the falling edge
       through the clock inverter, the end toggle, u_read_go and four delay
       cells. The run fails if that routed chain is not longer than 1.0 ns at
       both corners.
   * - clock to pre_b, wen, wd, wdb, samp, foot, wen_row, ren_row, rep_wen,
       rep_ren
     - set_max_delay 4 ns
     - No register sits at the far end. The macro benches time the order of
       these controls in SPICE, so the flow only caps the delay of tree,
       gates and wires.
   * - clock to sae
     - set_max_delay 6.5 ns
     - sae comes after the delay line, and 6.5 ns leaves the latch time to
       resolve inside the sa_q budget.
   * - pre_fb, rep_wwl, rep_rwl to the controls
     - set_max_delay 2 ns, no hold check
     - These inputs close self-timed loops through the analog blocks. pre_fb
       is the far end of pre_b and releases the word lines through
       u_pre_ready, and the replica word lines hold precharge off through
       u_replica_up and u_replica_hold. The access_timing bench holds their
       order (wl_precharge_gap), and the cap bounds each pass through the
       logic.
   * - pre_fb, rep_wwl, rep_rwl to sae
     - set_max_delay 4.5 ns, no hold check
     - The same loops, through the delay line.

The sa_q budget works out as follows at the slow corner of the run below.
pre_b rises 1.96 ns after the clock edge, and pre_fb reaches ren_row in
1.52 ns. The read access from ren_row to sa_q is 2.932 ns at ss_cold on the
extracted array (CI, read_access bench). That leaves 2.1 ns of the 8.5 ns for
pre_b to reach the far end of the columns and come back as pre_fb.

Results
-------

The figures come from the routed block with OpenRCX parasitics (the flow's
6_final.spef), in the run ``signoff sim signoff/leoretain.toml flow --corner
tt`` of this commit. The tt in the command is only signoff's label, because
the bench times its own corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C)
     - Fast (1.32 V, -40 C)
     - Limit
   * - Setup slack
     - 0.2754 ns
     - 1.0752 ns
     - at least 0
   * - Hold slack
     - 0.2686 ns
     - 0.0876 ns
     - at least 0
   * - Shortest fall of sae after the falling edge at the registers
     - 4.03 ns
     - 1.70 ns
     - more than 1.0 ns
   * - Routing and DRC violations after detailed routing
     - 0
     -
     - at most 0

The flow's own KLayout check (its drc target, run in the same folder with
the platform's minimal deck) is not part of the bench. On the same run it reports
13 items, one for each density rule of Metal1 to Metal5 (M1.j/k to M5.j/k and
M1Fil.h/k to M5Fil.h/k) and for the Active and GatPoly fill rules (AFil.g/g1,
AFil.g2/g3, GFil.g). These rules judge density over the whole chip. No
width, spacing or enclosure rule is reported.

The worst setup path at the slow corner is the cap from pre_fb through
u_pre_ready and u_read_go to ren_row. At the fast corner it is sa_q into the
data-out register, and the worst hold path is din into its input register.

The block has 357 cells and 4,961 um2 of cell area, 42.8% of the
11,583 um2 core, besides 1,876 fill cells. Synthesis gave 206 cells. Of the
113 repair buffers, 94 fix hold, mostly in short chains behind din and addr,
where the 5% derate, the hold uncertainty and HOLD_SLACK_MARGIN at the fast
corner outweigh the wire delay. The other 19 split write_go, read_go, the
reset net and one net of the core.

.. list-table::
   :header-rows: 1

   * - Cells
     - Count
     - Area (um2)
   * - Registers
     - 42
     - 2,057.5
   * - Gates with two or more inputs
     - 119
     - 1,222.9
   * - Inverters
     - 34
     - 185.1
   * - Kit buffers, delay cells and two buffers from synthesis
     - 13
     - 208.7
   * - Buffers from hold and fanout repair
     - 113
     - 852.8
   * - Clock buffers and inverters
     - 36
     - 433.6

doc/flow_routing.png is the flow's own picture of the routed block
(final_routing, written by the flow's save_images.tcl into the run's reports
folder), scaled to 550 pixels.

.. image:: flow_routing.png
   :width: 550
