Logic bench
===========

The logic bench runs leoretain_ctrl against the real-number model of the
analog side, both in Icarus. The control logic drives
model/leoretain_model.sv with the model's default parameters (the model
bench's figures at tt, see doc/model.rst), and the model returns pre_fb, the
replica word lines and sa_q, so the handshakes of the access sequence close
through it just as they do on the macro. Everything runs at 1 ps resolution.

The bench is made of the self-checking bench (rtl/bench/ctrl_bench.sv) and
the reset test (rtl/bench/reset_bench.sv), and each runs on two views of the
logic. One is the RTL, rtl/leoretain_ctrl.sv, with the kit's Verilog models
of its instantiated cells. The other is the netlist that ``make logic``
synthesises to build/logic/leoretain_ctrl.v, which is the one the transistor
benches simulate, so a difference between the RTL and what Yosys made of it
(the retention guard's asynchronous reset, for example) shows up as a
failure. rtl/bench/run_logic.py compiles and runs all four, sums their
counts and prints the three figures that the locked rows read. It fails when
a source or the netlist is missing, when a run does not compile or stops
with an error, and when a count is missing or garbled. The sign-off runs it
as the command bench ``logic``::

    signoff sim signoff/leoretain.toml logic --corner tt --out /tmp/logic

Self-checking bench
-------------------

The clock runs at 50 MHz. Each cycle sets ce, we, addr and din 5 ns before
the rising edge and is judged 5 ns after the falling edge, when precharge
must be back on. A reference memory follows every write that should be
taken, and the expected dout follows every read. Words that were never
written are held as unknown in the reference, and the bench writes every
word before it reads at random.

Every cycle makes three checks:

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - dout
     - dout equals the expected word exactly, with no X or Z. It is checked
       in every cycle, so it must also hold through writes and idle cycles.
   * - enables
     - The row enables, the replica enables, wen, samp and sae that rose in
       the cycle are exactly those of the access that should be taken, on
       the addressed row only. A refused access must raise none of them.
   * - idle state
     - pre_b, wen, wd, wdb, samp, sae and every row and replica enable are
       low, and foot is the complement of ret.

Protocol rules are watched all through the run, 1 ps after any output
changes. Waiting that picosecond avoids reporting the order in which
zero-delay gates settle within one time step. A rule broken at any moment
counts as a failure:

- no output is X or Z after the power-up reset
- at most one row is enabled, reads and writes together
- no row or replica enable is high unless pre_fb is high
- wd and wdb are never high in the same column
- wd and wdb are low whenever wen is low
- wen and a read row enable are never high together
- no access signal is high while foot is low

The run is made of sequences, each printing its own checks and failures.

.. list-table::
   :header-rows: 1

   * - Sequence
     - What it does
     - What it checks
   * - after_reset
     - Three idle cycles after the power-up reset.
     - dout is 0, nothing is accessed.
   * - directed
     - Every word written and read back with its address pattern, the two
       checkerboards, walking ones and walking zeros. Then back-to-back
       writes and reads of one word, and cycles with ce low while the other
       inputs move.
     - Every word read back, and nothing taken with ce low.
   * - random
     - 320 cycles drawn with the fixed seed ``RandomSeed`` (1377). One cycle
       in eight has ce low, the rest read or write any word.
     - Every read against the reference.
   * - ret_after_write
     - A write is taken at the rising edge and ret rises 1 ns later. The
       clock then stops low for 400 ns. ret falls, a write of new data is
       offered at the first rising edge, and the word is read one cycle
       later. All sixteen words are read at the end.
     - foot stays high while the write is under way and opens once clk is
       low. The write completes, the offered write is refused, and every
       word reads back after retention.
   * - ret_in_high_phase
     - ret rises in the middle of the high phase of an idle cycle, then
       retention as above.
     - foot stays high until clk falls.
   * - ret_guard_clock_stopped
     - ret rises and falls with the clock stopped low. An access is offered
       at the first rising edge after ret falls, once as a write and once as
       a read, and once with ret falling only 100 ps before that edge.
     - foot follows ret. The access at the first edge is refused (no
       enable rises, the word and dout keep their data), and the access one
       full cycle later is taken.
   * - reset_in_retention
     - With ret high and the clock stopped low, rst_n is pulsed low for
       50 ns. ret falls 400 ns later and the clock restarts.
     - foot stays low through the pulse and until ret falls, dout is
       cleared by the reset, the accesses at the first two edges are
       refused, the one at the third is taken, and every word reads back.
   * - final
     - Every word written and read once more.
     - Every word read back.

Note that after a reset the first access is taken at the third rising edge.
The two-flop synchroniser lets reset go at the second edge, and the access
registers still see it asserted at that edge.

Reset test
----------

The reset test holds rst_n low from power-up with ce and we high, addr 5 and
din 3c5a, so that every cycle after release is a write and no read is ever
done. Seven copies of the logic and the model share the clock, and each
releases reset at its own point of the cycle. Every output bit (dout,
pre_b, wen, wd, wdb, samp, sae, foot, wen_row, ren_row, rep_wen and
rep_ren, 87 bits in all) is sampled every 250 ps and 1 ps after each change,
from release until 200 ns after the last release. reset_unknowns counts the
bits that were ever X or Z, summed over the seven copies.

.. list-table::
   :header-rows: 1

   * - Release
     - Time (ns)
   * - middle of clock high
     - 75
   * - middle of clock low
     - 85
   * - 100 ps after the rising edge
     - 70.1
   * - 100 ps before the rising edge
     - 69.9
   * - at the rising edge
     - 70
   * - at the falling edge
     - 80
   * - middle of clock high, ten cycles later
     - 215

Each copy also makes three checks, which count in checks and failures. Just
before release every output must be at its reset level (precharge on, wen,
wd, wdb, samp, sae and every enable low, foot high, dout 0). The first write
after release must start in the first half of a high phase, because a word
line opened later would be cut short at the falling edge. dout must still be
0 at the end.

Results
-------

From ``signoff sim signoff/leoretain.toml logic --corner tt``, the RTL and
the synthesised netlist each against the model with its default
parameters. Every figure sums both views.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - failures
     - 0
     - at most 0
   * - checks
     - 3752
     - at least 32
   * - reset_unknowns
     - 0
     - at most 0

.. list-table:: Checks and failures by sequence, the same in each view
   :header-rows: 1

   * - Sequence
     - Checks
     - Failures
   * - after_reset
     - 9
     - 0
   * - directed
     - 522
     - 0
   * - random
     - 960
     - 0
   * - ret_after_write
     - 63
     - 0
   * - ret_in_high_phase
     - 57
     - 0
   * - ret_guard_clock_stopped
     - 82
     - 0
   * - reset_in_retention
     - 66
     - 0
   * - final
     - 96
     - 0
   * - reset test
     - 21
     - 0

Planted faults
--------------

Two faults in tests/faults/ are patches to rtl/leoretain_ctrl.sv that the
sign-off applies to a copy of the project, where ``make logic`` then
synthesises the netlist again. The figures below are from ``signoff sim`` on
such a copy.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Row that fails
     - Seen in signoff sim
   * - ret_guard_clock_edge
     - The retention guard samples ret only at rising edges.
     - logic_failures
     - 40 failures, 20 in each view, in ret_after_write,
       ret_in_high_phase, ret_guard_clock_stopped and reset_in_retention
   * - dout_without_reset
     - The data-out register has no reset.
     - reset_unknowns
     - 224 unknown bits (dout in each copy of each view), and 236 failures
       in after_reset, directed, reset_in_retention and the reset test

Timing
------

The kit's Verilog cells have zero delay in both views, so in Icarus the
sense delay line, the precharge-ready and replica-hold delay cells and the
line buffers take no time. sae rises together with samp, ahead of the read
word line, and the model counts the bitline development from the word line.
The only event delays in the bench are the model's word-line, precharge and
latch times. The bench therefore checks order and function but not margins.
The logic's timing is held by the flow's static timing at its slow and fast
corners, and the gaps that its own gates set, the sense moment included, by
the transistor benches (read_access, access_timing and retention).
