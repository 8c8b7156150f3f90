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

Every figure is from the schematic (there is no layout yet). "CI" marks a figure of the `signoff run signoff/leoretain.toml` inside `.ci/run` on a clean clone; "by hand" marks either `signoff sim signoff/leoretain.toml BENCH --corner CORNER` with the kit's model or, for the function and supply rows, the own check with the Newton-limited model (owncheck/), which stands in for the rows that the sign-off cannot finish (doc/failures/psp103-newton-runaway.md).

| Row | Limit | Corner | Figure | Status | Run |
|---|---|---|---|---|---|
| retention_current | at most 2 uA | ff_hot | 0.799 uA (logic supply 6.24 uA) | met | by hand |
| retention_current_stretch | at most 0.7 uA | ff_hot | 0.799 uA | missed (stretch) | by hand |
| hold_ratio | at most 0.6 | ff_hot | 1.060 | not met, pending (three recorded attempts, best 1.03: doc/lct_sweep.rst) | by hand |
| hold_ratio_stretch | at most 0.3 | ff_hot | 1.060 | missed (stretch) | by hand |
| read_access | at most 5 ns | ss_cold | 3.095 ns | met | by hand |
| hold_snm, worst of 50 samples at 1.08 V | at least 80 mV | each | 165.0 (tt), 150.4 (ss_cold), 127.5 (ff_hot), 130.9 (sf_cold), 207.0 mV (fs_hot) | met | by hand |
| sa_offset, sigma of 50 samples | at most 15 mV | tt | 7.35 mV | met | by hand |
| supply_current | at most 250 uA | tt | 46.3 uA (logic supply 110 uA) | pending, 'tool:' row; met by hand | by hand, in CI (`make -C owncheck supply_current_tt`) |
| function_typical | at least 512 bits | tt | 512 bits; single words 32 of 32; least gap 0.555 ns; vref excursion 8.5 mV | pending, 'tool:' row; met by hand | by hand, in CI (`make function`) |
| function_corners | at least 512 bits | each | 512 at every corner | pending, 'tool:' row; met by hand | by hand, `owncheck/run_bench.py function CORNER` |
| model_access_error | at most 15% | tt | none | not built, pending | |
| logic_failures, logic_checks, reset_unknowns | 0 failures, 32 checks, 0 unknowns | | none | not built, pending | |
| flow_* (setup and hold slack, violations) | at least 0 ns, 0 violations | | none | not built, pending | |
| footed_ground (project) | at most 0.25 V | each | 0.085 (tt), 0.160 (ss_cold), 0.093 (ff_hot), 0.162 (sf_cold), 0.079 V (fs_hot) | met | by hand |
| retention_readback (project) | at least 96 bits | ff_hot | 96 | met | by hand |
| wl_precharge_gap (project), access_timing | above 0 ns | each | 0.668 (tt), 0.975 (ss_cold), 0.534 (ff_hot), 0.766 (sf_cold), 0.890 ns (fs_hot) | met | by hand |
| read_after_write_macro (project), access_timing | at least 135 mV | each | 1030.7 (tt), 915.9 (ss_cold), 1130.2 (ff_hot), 911.5 (sf_cold), 911.2 mV (fs_hot) | met | by hand |
| single_word_bits (project) | at least 32 bits | each | 32 at every corner | pending, 'tool:' row; met by hand | by hand |
| sa_offset_mean (project), mean of 50 samples | within 10 mV | tt | 0.77 mV | met | by hand |
| read_after_write (project), worst of 50 samples | at least 135 mV | ss_cold | 878.1 mV | met | by hand |

"CI" is the run of `.ci/run` on a clean clone on 2026-12-25 (two runs gave the same figures; the second took 40 minutes of wall time). The `signoff sim` runs were made after the sense amplifiers' enable sequence moved into the shared sense_timing block and the PMOS LECTOR devices became 0.3/0.5 um (doc/read_after_write.rst). The function and supply figures by hand predate both changes. The footed_ground bench takes the settled ground from a DC sweep of the cells' ground that converges (doc/failures/footed-ground-transient-fallback.md).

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

## Getting started

The project needs ngspice 45 with the kit's OSDI models, OpenVAF, Yosys, Python 3 with NumPy and pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine. signoff is the project's sign-off: only a last line of `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

The main job, the whole macro writing and reading a checkerboard and its inverse at typical and printing the bits read back:

    make function

With the kit's own PSP103 build, ngspice stops every whole-macro transient on a too small time step (doc/failures/psp103-newton-runaway.md), so `signoff run` cannot judge the function and supply_current rows; they stand on signoff/pending under 'tool:' rows. `make function` runs the same function deck by hand at tt with a Newton-limited build of the same PSP103 source (owncheck/), and prints bits_correct, single_bits_correct, wl_pre_gap_ns and vref_excursion_mv against the rows. It takes about 30 CPU-minutes.

The tests, the extractor's pytest cases and then `signoff run signoff/leoretain.toml` over every corner:

    make test

`.ci/run` installs what it uses, builds everything from source, runs `make test` and, alongside it, the own checks of the function and supply_current benches at tt (`make -C owncheck`), prints the CPU time of each bench run and signoff/pending, and fails unless the verdict is SIGNOFF PASS or SIGNOFF OPEN and the own checks pass.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | One subcircuit a file; write_netlists.py types out bitcell_array.spice and the top level |
| macro/leoretain.spice | Top level, generated |
| rtl/ | leoretain_ctrl in SystemVerilog, Yosys script, netlist writer |
| benches/ | ngspice decks, one per row, and stimulus.py with its generated stimuli |
| analysis/butterfly.py | Hold noise margin from the butterfly curves |
| characterization/ | Off-current sweep and LECTOR size sweep (make targets) |
| owncheck/ | Newton-limiting patch for the kit's PSP103 source and the by-hand runs of the whole-macro benches that stand in for the 'tool:' rows |
| signoff/ | Configuration, the locked limits and the pending list |
| doc/ | Design review table, off-current table, CPU times, read after write, crossings, design failures |
