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
     |ren_row  v           v            v             v          |       |
   +-v-------+ +---------+ +----------+ +-----------+ |          |       |
   |wl_driver| |precharge| |write_    | |sense_amp  +-|----------+       |
   | x16 + 1 | |  x16    | |driver x16| |  x16      | |                  |
   +-+-----+-+ +----+----+ +----+-----+ +-----+-----+ |                  |
     |wwl  |replica |bl blb rbl |           |rbl      |                  |
   +-v-----v--------v-----------v-----------v---------v---------------+  |
   | bitcell_array: 16 x 16 lector_cell, replica row, footer and clamp  +--+
   +--------------------------------------------------------------------+
```

## Results

The Source column says whether a figure comes from the schematic or from the extracted array, the netlist that the sign-off extracts from the drawn layout (see Drawn array below). "CI" marks a figure of the `signoff run signoff/leoretain.toml` inside `.ci/run` on a clean clone; "by hand" marks the own check with the Newton-limited model (owncheck/), which stands in for the rows that the sign-off cannot finish (doc/failures/psp103-newton-runaway.md).

| Row | Limit | Corner | Figure | Status | Source | Run |
|---|---|---|---|---|---|---|
| retention_current | at most 2 uA | ff_hot | 0.868 uA (schematic 0.871 uA) | met | extracted array | by hand, `signoff sim` |
| retention_current_stretch | at most 0.7 uA | ff_hot | 0.868 uA | missed (stretch) | extracted array | by hand, `signoff sim` |
| hold_ratio | at most 0.6 | ff_hot | 1.124 | not met, pending (three recorded attempts, best 1.03: doc/lct_sweep.rst) | schematic | CI |
| hold_ratio_stretch | at most 0.3 | ff_hot | 1.124 | missed (stretch) | schematic | CI |
| read_access | at most 5 ns | ss_cold | 2.898 ns (schematic 2.900 ns) | met | extracted array | by hand, `signoff sim` |
| hold_snm, worst of 50 samples at 1.08 V | at least 80 mV | each | 208.1 (tt), 169.1 (ss_cold), 95.9 (ff_hot), 131.2 (sf_cold), 150.8 mV (fs_hot) | met | schematic | CI |
| sa_offset, sigma of 50 samples | at most 15 mV | tt | 8.12 mV | met | schematic | CI |
| supply_current | at most 250 uA | tt | 46.3 uA (logic supply 110 uA) | pending, 'tool:' row; met by hand | schematic | by hand, in CI (`make -C owncheck supply_current_tt`) |
| function_typical | at least 512 bits | tt | 512 bits; single words 32 of 32; least gap 0.555 ns; vref excursion 8.5 mV | pending, 'tool:' row; met by hand | schematic | by hand, in CI (`make function`) |
| function_corners | at least 512 bits | each | 512 at every corner | pending, 'tool:' row; met by hand | schematic | by hand, `owncheck/run_bench.py function CORNER` |
| model_access_error | at most 15% | tt | none | not built, pending | | |
| logic_failures, logic_checks, reset_unknowns | 0 failures, 32 checks, 0 unknowns | | none | not built, pending | | |
| flow_* (setup and hold slack, violations) | at least 0 ns, 0 violations | | none | not built, pending | | |
| footed_ground (project) | at most 0.25 V | each | 0.084 (tt), 0.153 (ss_cold), 0.093 (ff_hot), 0.216 (sf_cold), 0.077 V (fs_hot) | met | schematic | CI |
| footed_ground (project) | at most 0.25 V | each | 0.084 (tt), 0.152 (ss_cold), 0.092 (ff_hot), 0.225 (sf_cold), 0.077 V (fs_hot) | met | extracted array | by hand, `signoff sim` |
| retention_readback (project) | at least 96 bits | ff_hot | 80 (schematic 96) | missed, pending (doc/failures/readback-after-read-one.md) | extracted array | by hand, `signoff sim` |
| wl_precharge_gap (project) | above 0 ns | each | 0.555 (tt), 0.825 (ss_cold), 0.423 (ff_hot), 0.637 (sf_cold), 0.669 ns (fs_hot) | pending, 'tool:' row; met by hand | schematic | by hand |
| single_word_bits (project) | at least 32 bits | each | 32 at every corner | pending, 'tool:' row; met by hand | schematic | by hand |
| sa_offset_mean (project), mean of 50 samples | within 10 mV | tt | -1.42 mV | met | schematic | CI |

"by hand, `signoff sim`" is `signoff sim signoff/leoretain.toml BENCH --corner CORNER` on 2026-12-26, after the array took its layout key, with the extracted array in place of the schematic one and every other block from its schematic. "CI" is the run of `.ci/run` on a clean clone on 2026-12-25 (two runs gave the same figures; the second took 40 minutes of wall time). The by-hand corner runs are the own check at each corner after the last design change, on the same day. The footed_ground bench's operating point converged only through ngspice's transient fallback, which signoff notes; the bench then releases the cells for 20 ns and checks that every latch kept its state.

What is not met or not built is listed, with its reason, in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | Access clock, 50 MHz nominal. An access starts at the rising edge. The clock must stop low in retention. |
| rst_n | input | Reset, low active. Clears every register (dout to 0), holds precharge on and word lines, write and sense controls low, and the footer on. |
| ret | input | Retention. An access accepted at the edge before ret rises still finishes. The footer then turns off once clk and the replica word lines are low. The first access is taken one full cycle after ret falls. |
| ce, we | input | Access in this cycle; 1 writes din, 0 reads into dout. |
| addr[3:0], din[15:0] | input | Word address and write data, registered at the rising edge. |
| dout[15:0] | output | Read data, taken at the falling edge and held until the next read. |
| vref | input | Sense reference, nominally vdda minus 150 mV. |
| vdda, vddd, vss | supply | Analog supply (array, precharge, write drivers, sense amplifiers, word-line drivers), logic supply at the same level, and ground. |

## Drawn array

layout/draw_array.py draws lector_cell, ref6t_cell and bitcell_array from the kit's PCells into build/layout (`make layout`). Each bit cell is two mirrored halves, each an upright inverter strip (NMOS stack below, PMOS stack above) with its write access device on the outer side, and the read stack sits between the halves. Metal1 and poly wire each half, Metal2 crosses q and qb between them, Metal3 carries the bitlines and Metal4 the word lines. Odd rows are mirrored, so that neighbouring rows share their vdd and vgnd rails. A tie column with a substrate tie, an n-well tie and Metal2 straps for vss, vgnd and vdd stands before every fourth cell column and at the right edge. The footer and the clamp lie under row 0, above a vss bus with its own substrate ties, and the replica row is the top row. Every port is labelled on metal in the top cell, and so are the replica cells' q and qb, which no port reaches (doc/failures/extracted-cell-names.md).

![bitcell_array](doc/bitcell_array.png)

The picture is written by `make picture` (layout/picture.py). The areas are the sign-off's CELL.area_um2 from `signoff run signoff/bitcell_array.toml` on 2026-12-26. A cell on its own is checked with a tie strip beside it, which its area includes.

| Cell | Tile pitch | Area as checked |
|---|---|---|
| lector_cell | 6.480 x 4.465 um (28.9 um2) | 46.107 um2 |
| ref6t_cell | 5.640 x 3.545 um (20.0 um2) | 34.46 um2 |
| bitcell_array | 113.410 x 82.500 um | 9356.3 um2 |

signoff/bitcell_array.toml signs off the drawn cells and the array on their own. Every cell is clean in the kit's DRC deck and matches its schematic in LVS (3266 devices and 85 ports for the array), and the capacitance-only extraction adds 2738 fF of wiring to the array. Its one row is the array_read bench (benches/array_read.sp), in which the extracted array with its precharge, idle write drivers, sense amplifiers and word-line drivers reads row 15 holding 0 in every column. The row bounds the slowest read bitline's fall of 275 mV after the read word line by the 1 ns that the read-access budget allots to it. The figures below are from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| rbl_development | at most 1 ns | 0.269 ns | 0.513 ns | 0.173 ns | extracted array |

Two of the kit's rules are also measured by our own script, layout/rule_check.py, which prints the margin of each where the DRC deck only passes or fails (`make rule_check`, run by `make test`). It fails on a broken rule. The margins below are from `make rule_check` on the same day. Its tests draw a case that breaks each rule (tests/test_rule_check.py).

| Rule | Measured on bitcell_array | Limit | Margin |
|---|---|---|---|
| LU.b, farthest N+ outside a well from a substrate tie | 13.640 um | 20 um | 6.360 um |
| M1.e, space beside Metal1 wider than 0.3 um over a run above 1 um | 3.070 um | 0.22 um | 2.850 um |
| M1.f to M5.f, M2.e to M5.e, TM2.bR | no line that wide, or no such metal | | |

The layout fault of the sign-off (tests/faults/tie_columns_at_edges.patch) draws tie columns only at the array's two edges. The rule check then fails on LU.b.

## Getting started

The project needs ngspice 45 with the kit's OSDI models, OpenVAF, Yosys, KLayout, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine. signoff is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The main job, the whole macro writing and reading a checkerboard and its inverse at typical and printing the bits read back:

    make function

With the kit's own PSP103 build, ngspice stops every whole-macro transient on a too small time step (doc/failures/psp103-newton-runaway.md), so `signoff run` cannot judge the function and supply_current rows; they stand on signoff/pending under 'tool:' rows. `make function` runs the same function deck by hand at tt with a Newton-limited build of the same PSP103 source (owncheck/), and prints bits_correct, single_bits_correct, wl_pre_gap_ns and vref_excursion_mv against the rows. It takes about 30 CPU-minutes.

The tests: the pytest cases, the rule check on the drawn array, `signoff run signoff/bitcell_array.toml` (the drawn cells and array, about 4 minutes) and then `signoff run signoff/leoretain.toml` over every corner:

    make test

`.ci/run` installs what it uses, builds everything from source, runs `make test` and, alongside it, the own checks of the function and supply_current benches at tt (`make -C owncheck`), prints the CPU time of each bench run and signoff/pending, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN and the own checks pass.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One subcircuit a file; write_netlists.py types out bitcell_array.spice and the top level |
| macro/leoretain.spice | Top level, generated |
| rtl/ | leoretain_ctrl in SystemVerilog, Yosys script, netlist writer |
| benches/ | ngspice decks, one per row, and stimulus.py with its generated stimuli |
| layout/ | KLayout scripts that draw the cells and the array, check LU.b and the wide-metal spaces, and write the array's picture |
| analysis/butterfly.py | Hold noise margin from the butterfly curves |
| characterization/ | Off-current sweep and LECTOR size sweep (make targets) |
| owncheck/ | Newton-limiting patch for the kit's PSP103 source and the by-hand runs of the whole-macro benches that stand in for the 'tool:' rows |
| signoff/ | Configurations of the macro and of the drawn array, the locked limits and the pending list |
| tests/ | pytest cases and the planted faults of the sign-off |
| doc/ | Design review table, off-current table, CPU times, design failures |
