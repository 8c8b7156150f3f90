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

Every figure is from the schematic (there is no layout yet). "CI" marks a figure of the `signoff run signoff/leoretain.toml` inside `.ci/run` on a clean clone; "by hand" marks the own check with the Newton-limited model (owncheck/), which stands in for the rows that the sign-off cannot finish (doc/failures/psp103-newton-runaway.md).

| Row | Limit | Corner | Figure | Status | Run |
|---|---|---|---|---|---|
RESULTS_ROWS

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
| doc/ | Design review table, off-current table, CPU times, design failures |
