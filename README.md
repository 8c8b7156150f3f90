# leoretain

leoretain is a 256-bit SRAM macro, 16 words of 16 bits, for the always-on domain of an automotive body controller, built from sg13_lv devices on IHP SG13G2. Its main figure is the retention current of the analog supply at the fast corner, 1.32 V and 125 C. The bit cell is a LECTOR latch (a self-gated PMOS and NMOS pair between each inverter's pull-up and pull-down) with a differential NMOS write port and a decoupled two-transistor read port, which is sensed single-ended against a reference. In retention a footer turns off the cells' ground, which then settles where the cells' leakage meets a diode clamp, so that every off access and read device sees a negative gate-source voltage.

## Block diagram

```
        clk rst_n ret ce we addr[3:0] din[15:0]                   dout[15:0]
              |                                                       ^
   +----------v-------------------------------------------------------+---+
   | leoretain_ctrl (SystemVerilog on sg13g2_stdcell, supply vddd)          |
   | reset synchroniser, input registers, 4-to-16 decoder, phase sequencer, |
   | sense delay line, data-out register                                    |
   +-+---------+-----------+------------+-------------+----------^-------^--+
     |wen_row  |pre_b      |wen wd wdb  |samp sae     |foot      |sa_q   |rep_wl
     |ren_row  v           v            v             |          |       |
   +-v-------+ +---------+ +----------+ +-----------+ |          |       |
   |wl_driver| |precharge| |write_    | |sense_     | |          |       |
   | x16 + 1 | |  x16    | |driver x16| |timing     | |          |       |
   +-+-----+-+ +----+----+ +----+-----+ +-----+-----+ |          |       |
     |     |        |           |             |lines  |          |       |
     |     |        |           |       +-----v-----+ |          |       |
     |     |        |           |       |sense_amp  +-|----------+       |
     |     |        |           |       |  x16      | |                  |
     |     |        |           |       +-----+-----+ |                  |
     |wwl  |replica |bl blb rbl |             |rbl    |                  |
   +-v-----v--------v-----------v-------------v-------v-----------------+ |
   | bitcell_array: 16 x 16 lector_cell, replica row, footer and clamp  +-+
   +--------------------------------------------------------------------+
```

## Results

Every figure below is from the `signoff run` of each configuration inside `.ci/run` on a clean clone on 2026-12-26 ("CI"), or from a `signoff sim signoff/leoretain.toml BENCH --corner CORNER` run on the same design the same day ("sim"). The Source column says which netlist the bench simulated. "Extracted array" means the array that the sign-off extracts from the drawn layout (capacitance only), with the periphery and logic from their schematics. In function and supply_current the logic's core runs in Icarus through d_cosim. The cell-level benches (hold_snm, hold_ratio, sa_offset, read_after_write) simulate the cell schematics.

| Row | Limit | Corner | Figure | Status | Source | Run |
|---|---|---|---|---|---|---|
| retention_current | at most 2 uA | ff_hot | 0.797 uA (logic supply 7.22 uA beside it) | met | extracted array | CI |
| retention_current_stretch | at most 0.7 uA | ff_hot | 0.797 uA | missed (stretch) | extracted array | CI |
| hold_ratio | at most 0.6 | ff_hot | 1.060 | not met, out of reach with three recorded attempts, best 1.033 (doc/attempts/hold_ratio_1.md to _3.md) | schematic | CI |
| hold_ratio_stretch | at most 0.3 | ff_hot | 1.060 | missed (stretch) | schematic | CI |
| read_access | at most 5 ns | ss_cold | 2.863 ns | met | extracted array | CI |
| hold_snm, worst of 50 samples at 1.08 V | at least 80 mV | each | 165.0 (tt), 150.4 (ss_cold), 127.5 (ff_hot), 130.9 (sf_cold), 207.0 mV (fs_hot) | met | schematic | CI |
| sa_offset, sigma of 50 samples | at most 15 mV | tt | 7.35 mV | met | schematic | CI |
| supply_current | at most 250 uA | tt | 43.0 uA | met | extracted array | CI |
| function_typical | at least 512 bits | tt | 512 | met | extracted array | CI |
| function_corners | at least 512 bits | each | 512 at every corner | met | extracted array | CI |
| model_access_error | at most 15% | tt | 2.57% (model 2.113 ns against 2.169 ns on transistors) | met | model against extracted array | CI |
| logic_failures | at most 0 | tt | 0 | met | RTL and synthesised netlist, with the model | CI |
| logic_checks | at least 32 | tt | 3752 | met | RTL and synthesised netlist, with the model | CI |
| reset_unknowns | at most 0 | tt | 0 | met | RTL and synthesised netlist | CI |
| flow_setup_slack_slow, flow_hold_slack_slow | at least 0 ns | slow Liberty, 1.08 V, 125 C | setup 0.275 ns, hold 0.269 ns | met | routed logic with its parasitics | CI |
| flow_setup_slack_fast, flow_hold_slack_fast | at least 0 ns | fast Liberty, 1.32 V, -40 C | setup 1.075 ns, hold 0.088 ns | met | routed logic with its parasitics | CI |
| flow_violations | at most 0 | | 0 | met | routed logic | CI |
| footed_ground (project) | at most 0.25 V | each | 0.084 (tt), 0.159 (ss_cold), 0.093 (ff_hot), 0.161 (sf_cold), 0.079 V (fs_hot) | met | extracted array | CI |
| retention_readback (project) | at least 96 bits | ff_hot | 96 | met | extracted array | CI |
| wl_precharge_gap (project), access_timing | above 0 ns | each | 0.544 (tt), 0.801 (ss_cold), 0.430 (ff_hot), 0.629 (sf_cold), 0.729 ns (fs_hot) | met | extracted array | CI |
| single_word_bits (project), function | at least 32 bits | each | 32 at every corner | met | extracted array | CI |
| read_after_write_macro (project), access_timing | at least 135 mV | each | 1028.8 (tt), 904.4 (ss_cold), 1129.5 (ff_hot), 905.5 (sf_cold), 907.1 mV (fs_hot) | met | extracted array | CI |
| read_after_write (project), worst of 50 samples | at least 135 mV | ss_cold | 878.1 mV | met | schematic | CI |
| sa_offset_mean (project), mean of 50 samples | within 10 mV | tt | 0.77 mV | met | schematic | CI |
| rbl_development (bitcell_array) | at most 1 ns | tt, ss_cold, ff_hot | 0.233, 0.481, 0.145 ns | met | extracted array | CI |

The largest vref excursion in the function bench was 10.1 mV (tt), 6.8 (ss_cold), 21.6 (ff_hot), 6.8 (sf_cold) and 7.6 mV (fs_hot), on the extracted array in CI. The crossings of the specification's ranges that no corner pairs were run once outside CI (doc/crossings.rst).

Five planted faults are caught by `signoff run` in CI, each a slip that a designer could make:

| Fault | Patch in tests/faults/ | Row that fails |
|---|---|---|
| One latch NMOS of the sense amplifier drawn 1.0 um wide against 1.6 um | latch_pair_width.patch | sa_offset_mean |
| Ten sense delay cells in place of four, which moves the model's and the transistors' access time | sense_delay_long.patch | read_access (ss_cold) |
| Tie columns drawn only at the array's two edges | tie_columns_at_edges.patch | own rule check on LU.b (bitcell_array) |
| The retention guard taken from ret at the clock edge only | ret_guard_clock_edge.patch | logic_failures |
| The data-out register left out of the reset | dout_without_reset.patch | reset_unknowns |

`signoff run signoff/leoretain.toml --release` on the commit that CI passed gave SIGNOFF OPEN, with the same figures and hold_ratio as its only open item (doc/release_run.rst). The datasheet (doc/datasheet.rst) has the timing diagrams, every row with its run, the error budget of the read margin and the main curves. The real-number model is described in doc/model.rst, the logic's bench in doc/logic_bench.rst and the logic's stock OpenROAD flow in doc/flow.rst.

What is not met or not built is listed, with its reason, in signoff/pending. The aims past the limits that are not reached (the two stretch rows, the 150 mV hold margin, the CI and CPU time budgets) are stated in the datasheet's section on rows not met.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | Access clock, 50 MHz nominal. An access starts at the rising edge. The clock must stop low in retention. |
| rst_n | input | Reset, low active. Clears every register (dout to 0) and holds precharge on and word lines, write and sense controls low. The footer follows ret during reset, so a reset with the clock stopped in retention leaves it off. |
| ret | input | Retention. An access accepted at the edge before ret rises still finishes. The footer then turns off once clk and the replica word lines are low. The first access is taken one full cycle after ret falls. |
| ce, we | input | Access in this cycle; 1 writes din, 0 reads into dout. |
| addr[3:0], din[15:0] | input | Word address and write data, registered at the rising edge. |
| dout[15:0] | output | Read data, taken at the falling edge and held until the next read. |
| vref | input | Sense reference, nominally vdda minus 150 mV. |
| vdda, vddd, vss | supply | Analog supply (array, precharge, write drivers, sense amplifiers, word-line drivers), logic supply at the same level, and ground. |

## Drawn array

layout/draw_array.py draws lector_cell, ref6t_cell and bitcell_array from the kit's PCells into build/layout (`make layout`). Each bit cell is two mirrored halves, each an upright inverter strip (NMOS stack below, PMOS stack above) with its write access device on the outer side, and the read stack sits between the halves. Metal1 and poly wire each half, Metal2 crosses q and qb between them, Metal3 carries the bitlines and Metal4 the word lines. Odd rows are mirrored, so that neighbouring rows share their vdd and vgnd rails. A tie column with a substrate tie, an n-well tie and Metal2 straps for vss, vgnd and vdd stands before every fourth cell column and at the right edge. The footer and the clamp lie under row 0, above a vss bus with its own substrate ties, and the replica row is the top row. Every port is labelled on metal in the top cell, and so are the replica cells' q and qb, which no port reaches (doc/failures/extracted-cell-names.md).

![bitcell_array](doc/bitcell_array.png)

The picture is written by `make picture` (layout/picture.py). The areas are the sign-off's CELL.area_um2 from `signoff run signoff/bitcell_array.toml` in the CI run of 2026-12-26. A cell on its own is checked with a tie strip beside it and one n-well rectangle over both that reaches 1 um past the tie's buried layer, as the array's shared wells do, and its area includes both. The tile pitch is what a cell takes in the array.

| Cell | Tile pitch | Area as checked |
|---|---|---|
| lector_cell | 6.480 x 4.775 um (30.9 um2) | 64.051 um2 |
| ref6t_cell | 5.640 x 3.545 um (20.0 um2) | 47.665 um2 |
| bitcell_array | 113.410 x 88.080 um | 9989.2 um2 |

signoff/bitcell_array.toml signs off the drawn cells and the array on their own. Every cell is clean in the kit's DRC deck and matches its schematic in LVS (3266 devices and 85 ports for the array), and the capacitance-only extraction adds 2810 fF of wiring to the array. Its one row is the array_read bench (benches/array_read.sp), in which the extracted array with its precharge, idle write drivers, sense amplifiers and word-line drivers reads row 15 holding 0 in every column. The row bounds the slowest read bitline's fall of 275 mV after the read word line by the 1 ns that the read-access budget allots to it. The figures below are from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| rbl_development | at most 1 ns | 0.233 ns | 0.481 ns | 0.145 ns | extracted array |

Two of the kit's rules are also measured by our own script, layout/rule_check.py, which prints the margin of each where the DRC deck only passes or fails (`make rule_check`, run by `make test`). It fails on a broken rule. The margins below are from `make rule_check` in the same CI run. Its tests draw a case that breaks each rule (tests/test_rule_check.py).

| Rule | Measured on bitcell_array | Limit | Margin |
|---|---|---|---|
| LU.b, farthest N+ outside a well from a substrate tie | 13.640 um | 20 um | 6.360 um |
| M1.e, space beside Metal1 wider than 0.3 um over a run above 1 um | 3.070 um | 0.22 um | 2.850 um |
| M1.f to M5.f, M2.e to M5.e, TM2.bR | no line that wide, or no such metal | | |

The layout fault of the sign-off (tests/faults/tie_columns_at_edges.patch) draws tie columns only at the array's two edges. The rule check then fails on LU.b.

## Getting started

The project needs ngspice 45 with the kit's OSDI models and its Icarus shim for d_cosim, Icarus Verilog, Yosys, KLayout, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` (default /opt/orfs/flow), Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine. signoff is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The main job, the whole macro writing and reading a checkerboard and its inverse at typical and printing the bits read back:

    make function

This builds the netlists, the stimuli and the Icarus image of the logic's core, then runs the function bench through `signoff sim` at tt with the kit's own models. It prints bits_correct, single_bits_correct and vref_excursion_mv, and takes about 50 CPU-minutes (3,050 s in CI). In this bench and in supply_current, the registers and gates of leoretain_ctrl_core run in Icarus through ngspice's d_cosim, and every kit cell between the core and the analog blocks stays transistors. With the whole logic as transistors, the kit's PSP103 stops these long transients on a too small time step (doc/failures/psp103-newton-runaway.md).

The tests: the pytest cases, the rule check on the drawn array, then `signoff run` on every configuration in signoff/ (the drawn cells and array, then the macro over every corner):

    make test

`make half-step` runs the sensing benches once more at tt with half their time-step bound (doc/half_step.rst). `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (doc/crossings.rst). `make datasheet-plots` reruns the benches behind the datasheet's curves and writes them into doc/ (it needs matplotlib besides the above).

`.ci/run` checks for the tools, builds everything from source, runs `make test`, prints the CPU time of each bench run, signoff/pending and its wall time, and fails unless every verdict is SIGNOFF PASS or SIGNOFF OPEN. Its run on a clean clone on 2026-12-26 took 4,690 s of wall time on 8 cores (doc/cpu_time.rst).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One subcircuit a file; write_netlists.py types out bitcell_array.spice and the top level |
| macro/leoretain.spice | Top level, generated |
| rtl/ | leoretain_ctrl in SystemVerilog, Yosys scripts, netlist writer (whole logic as transistors, or the core in Icarus); rtl/bench/ holds the logic's self-checking bench and reset test |
| model/ | The real-number model of the analog side and its bench, which measures the model's parameters on the blocks |
| flow/ | The stock OpenROAD flow on leoretain_ctrl, its constraints and its figures |
| benches/ | ngspice decks, one per row, and stimulus.py with its generated stimuli |
| layout/ | KLayout scripts that draw the cells and the array, check LU.b and the wide-metal spaces, and write the array's picture |
| analysis/ | Hold noise margin from the butterfly curves, and the datasheet's curves |
| characterization/ | Off-current sweep and LECTOR size sweep (make targets) |
| signoff/ | Configurations of the macro and of the drawn array, the locked limits and the pending list |
| tests/ | pytest cases and the planted faults of the sign-off |
| doc/ | Datasheet, design review table, model, logic bench and flow, off-current table, CPU times, read after write, crossings, half-step runs, design failures and attempts |
