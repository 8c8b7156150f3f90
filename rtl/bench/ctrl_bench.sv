`timescale 1ps / 1ps

// Self-checking bench of leoretain_ctrl around the macro model
module ctrl_bench;

  localparam int  RandomSeed     = 1377;
  localparam int  RandomAccesses = 320;
  localparam time SetupTime      = 5000;
  localparam time HighTime       = 10000;
  localparam time SettleTime     = 5000;
  localparam time RetentionTime  = 400000;
  localparam int  ReportLimit    = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        ret = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;

  logic [15:0] dout;
  logic        pre_b;
  logic        wen;
  logic [15:0] wd;
  logic [15:0] wdb;
  logic        samp;
  logic        sae;
  logic        foot;
  logic [15:0] wen_row;
  logic [15:0] ren_row;
  logic        rep_wen;
  logic        rep_ren;
  logic [15:0] sa_q;
  logic        pre_fb;
  logic        rep_wwl;
  logic        rep_rwl;

  leoretain_macro_model u_macro (.*);

  // reference memory
  logic [15:0] reference[16];
  logic [15:0] expected_dout;

  int    checks = 0;
  int    failures = 0;
  int    sequence_checks;
  int    sequence_failures;
  string sequence_name = "power_up";
  int    reported = 0;
  int    seed = RandomSeed;
  int    draw;

  task automatic report(input string what);
    failures++;
    if (reported < ReportLimit)
      $display("FAIL at %0t ps in %s: %s", $time, sequence_name, what);
    reported++;
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) report(what);
  endtask

  task automatic begin_sequence(input string name);
    sequence_name     = name;
    sequence_checks   = checks;
    sequence_failures = failures;
  endtask

  task automatic end_sequence();
    $display("sequence %-24s %4d checks, %2d failed", sequence_name, checks - sequence_checks,
             failures - sequence_failures);
  endtask

  // activity seen since the last clear
  logic [15:0] seen_wen_row;
  logic [15:0] seen_ren_row;
  logic        seen_rep_wen;
  logic        seen_rep_ren;
  logic        seen_wen;
  logic        seen_samp;
  logic        seen_sae;

  task automatic clear_seen();
    seen_wen_row = wen_row;
    seen_ren_row = ren_row;
    seen_rep_wen = rep_wen;
    seen_rep_ren = rep_ren;
    seen_wen     = wen;
    seen_samp    = samp;
    seen_sae     = sae;
  endtask

  always @(wen_row, ren_row, rep_wen, rep_ren, wen, samp, sae) begin
    seen_wen_row |= wen_row;
    seen_ren_row |= ren_row;
    seen_rep_wen |= rep_wen;
    seen_rep_ren |= rep_ren;
    seen_wen     |= wen;
    seen_samp    |= samp;
    seen_sae     |= sae;
  end

  // Protocol rules, judged 1 ps after every change. Zero-delay gates switch in
  // delta cycles, so judging at the change itself would report orderings that
  // take no time at all.
  logic        monitor_on = 1'b0;
  logic [86:0] outputs;
  logic [15:0] rows_on;
  logic        any_row;
  logic        any_access;

  // Icarus 13 miscounts $countones and $isunknown on an expression, so both
  // are given plain variables.
  always @(pre_b, pre_fb, wen, wd, wdb, samp, sae, foot, wen_row, ren_row, rep_wen, rep_ren, dout)
  begin
    #1;
    outputs    = {dout, pre_b, wen, wd, wdb, samp, sae, foot, wen_row, ren_row, rep_wen, rep_ren};
    rows_on    = wen_row | ren_row;
    any_row    = |{wen_row, ren_row, rep_wen, rep_ren};
    any_access = any_row | wen | samp | sae;
    if (monitor_on) begin
      if ($isunknown(outputs)) report("an output is X or Z");
      if ($countones(rows_on) > 1) report("more than one row enabled");
      if (any_row && pre_fb !== 1'b1) report("row enabled before precharge is off");
      if ((wd & wdb) !== 16'd0) report("wd and wdb high together");
      if ((wd | wdb) !== 16'd0 && wen !== 1'b1) report("write data outside a write");
      if (wen === 1'b1 && |ren_row) report("write and read together");
      if (any_access !== 1'b0 && foot !== 1'b1) report("access with the footer open");
    end
  end

  // One clock cycle, entered and left with the clock low. Inputs are set
  // SetupTime before the rising edge, and everything is judged SettleTime after
  // the falling edge, when precharge must be back.
  task automatic cycle(input bit access_ce, input bit access_we, input logic [3:0] access_addr,
                       input logic [15:0] access_din, input bit taken = 1'b1);
    logic [15:0] row_mask;
    bit          write_taken;
    bit          read_taken;

    ce   = access_ce;
    we   = access_we;
    addr = access_addr;
    din  = access_din;
    clear_seen();

    #SetupTime clk = 1'b1;
    #HighTime clk = 1'b0;
    #SettleTime;

    write_taken = taken && access_ce && access_we;
    read_taken  = taken && access_ce && !access_we;
    row_mask    = 16'd1 << access_addr;
    if (write_taken) reference[access_addr] = access_din;
    if (read_taken) expected_dout = reference[access_addr];

    check(dout === expected_dout,
          $sformatf("dout %h, expected %h (addr %0d)", dout, expected_dout, access_addr));
    check(seen_wen_row === (write_taken ? row_mask : 16'd0)
          && seen_ren_row === (read_taken ? row_mask : 16'd0)
          && seen_rep_wen === write_taken && seen_rep_ren === read_taken
          && seen_wen === write_taken && seen_samp === read_taken && seen_sae === read_taken,
          $sformatf("row enables wen_row %h ren_row %h for %s of addr %0d", seen_wen_row,
                    seen_ren_row, write_taken ? "a write" : read_taken ? "a read" : "no access",
                    access_addr));
    check(pre_b === 1'b0 && wen === 1'b0 && wd === 16'd0 && wdb === 16'd0 && samp === 1'b0
          && sae === 1'b0 && wen_row === 16'd0 && ren_row === 16'd0 && rep_wen === 1'b0
          && rep_ren === 1'b0 && foot === !ret, "idle state after the falling edge");
  endtask

  task automatic write(input logic [3:0] word, input logic [15:0] data);
    cycle(1'b1, 1'b1, word, data);
  endtask

  task automatic read(input logic [3:0] word);
    cycle(1'b1, 1'b0, word, 16'hffff);
  endtask

  task automatic idle(input int count = 1);
    repeat (count) cycle(1'b0, 1'b0, 4'd0, 16'd0);
  endtask

  task automatic read_all();
    for (int word = 0; word < 16; word++) read(word[3:0]);
  endtask

  // The first rising edge after ret falls offers an access, which the guard
  // must refuse. A write of new data is offered, so that a wrong acceptance
  // also shows in the data read back.
  task automatic leave_retention(input logic [3:0] word);
    ret = 1'b0;
    #1000 check(foot === 1'b1, "footer on again after ret falls");
    cycle(1'b1, 1'b1, word, ~reference[word], 1'b0);
    read(word);
  endtask

  initial begin
    #1 rst_n = 1'b0;

    // power-up reset
    repeat (3) begin
      #(HighTime) clk = 1'b1;
      #(HighTime) clk = 1'b0;
    end
    rst_n = 1'b1;
    for (int row = 0; row < 16; row++) reference[row] = 16'hxxxx;
    expected_dout = 16'd0;
    #SettleTime monitor_on = 1'b1;

    begin_sequence("after_reset");
    idle(3);
    end_sequence();

    // every word, then patterns
    begin_sequence("directed");
    for (int row = 0; row < 16; row++) write(row[3:0], {row[3:0], ~row[3:0], row[3:0], ~row[3:0]});
    read_all();
    for (int row = 0; row < 16; row++) write(row[3:0], row[0] ? 16'haaaa : 16'h5555);
    read_all();
    for (int row = 0; row < 16; row++) write(row[3:0], row[0] ? 16'h5555 : 16'haaaa);
    read_all();
    for (int row = 0; row < 16; row++) write(row[3:0], 16'd1 << row);
    read_all();
    for (int row = 0; row < 16; row++) write(row[3:0], ~(16'd1 << row));
    read_all();

    // back-to-back on one word
    write(4'd7, 16'h0000);
    write(4'd7, 16'hffff);
    read(4'd7);
    write(4'd7, 16'h0000);
    read(4'd7);
    read(4'd7);
    write(4'd9, 16'h1234);
    read(4'd9);
    write(4'd9, 16'hedcb);
    read(4'd0);
    read(4'd9);

    // ce low, other inputs moving
    cycle(1'b0, 1'b1, 4'd3, 16'hdead);
    cycle(1'b0, 1'b0, 4'd9, 16'hbeef);
    read(4'd3);
    end_sequence();

    begin_sequence("random");
    for (int access = 0; access < RandomAccesses; access++) begin
      draw = $random(seed);
      cycle(draw[2:0] != 3'd0, draw[3], draw[7:4], draw[31:16]);
    end
    end_sequence();

    // An access accepted at the edge before ret rises finishes.
    begin_sequence("ret_after_write");
    read(4'd2);
    ce   = 1'b1;
    we   = 1'b1;
    addr = 4'd11;
    din  = 16'hc3a5;
    clear_seen();
    #SetupTime clk = 1'b1;
    #1000 ret = 1'b1;
    #1000 check(foot === 1'b1, "footer on while the write is under way");
    #(HighTime - 2100);
    check(foot === 1'b1 && wen === 1'b1 && wen_row === 16'd1 << 11,
          "write still under way just before the falling edge");
    #100 clk = 1'b0;
    ce = 1'b0;
    #SettleTime;
    check(seen_wen_row === 16'd1 << 11 && seen_ren_row === 16'd0, "the write finished");
    reference[11] = 16'hc3a5;
    check(foot === 1'b0, "footer open with the clock stopped low");
    #RetentionTime;
    check(foot === 1'b0, "footer still open at the end of retention");
    leave_retention(4'd11);
    read_all();
    end_sequence();

    // ret rising in the high phase of an idle cycle opens the footer only
    // once the clock is low
    begin_sequence("ret_in_high_phase");
    ce = 1'b0;
    #SetupTime clk = 1'b1;
    #(HighTime / 2) ret = 1'b1;
    #1000 check(foot === 1'b1, "footer on while the clock is high");
    #(HighTime / 2 - 1000) clk = 1'b0;
    #1000 check(foot === 1'b0, "footer open once the clock is low");
    #RetentionTime;
    leave_retention(4'd11);
    read_all();
    end_sequence();

    // ret rises and falls with the clock stopped low, so the guard can only be
    // set from the level of ret.
    begin_sequence("ret_guard_clock_stopped");
    write(4'd4, 16'h4444);
    write(4'd6, 16'h6666);
    read(4'd4);
    #1000 ret = 1'b1;
    #1000 check(foot === 1'b0, "footer open after ret rises");
    #RetentionTime;
    check(foot === 1'b0, "footer still open at the end of retention");
    leave_retention(4'd6);
    read(4'd4);

    // the refused access is a read this time
    #1000 ret = 1'b1;
    #RetentionTime;
    ret = 1'b0;
    #1000 check(foot === 1'b1, "footer on again after ret falls");
    cycle(1'b1, 1'b0, 4'd6, 16'd0, 1'b0);
    read(4'd6);

    // ret falls only 100 ps before the first edge
    ret = 1'b1;
    #RetentionTime;
    fork
      #(SetupTime - 100) ret = 1'b0;
    join_none
    cycle(1'b1, 1'b1, 4'd1, ~reference[1], 1'b0);
    read(4'd1);
    read_all();
    end_sequence();

    // A reset at key-off with the clock stopped must leave the footer open.
    begin_sequence("reset_in_retention");
    read(4'd13);
    #1000 ret = 1'b1;
    #1000 check(foot === 1'b0, "footer open after ret rises");
    rst_n = 1'b0;
    #1000 check(foot === 1'b0, "footer open during the reset pulse");
    check(dout === 16'd0, "dout cleared by reset");
    expected_dout = 16'd0;
    #50000 rst_n = 1'b1;
    #1000 check(foot === 1'b0, "footer open after the reset pulse");
    #RetentionTime;
    check(foot === 1'b0, "footer still open at the end of retention");
    ret = 1'b0;
    #1000 check(foot === 1'b1, "footer on again after ret falls");

    // The guard refuses the first edge and the synchroniser holds reset over
    // the second, so the first access is taken at the third.
    cycle(1'b1, 1'b1, 4'd13, ~reference[13], 1'b0);
    cycle(1'b1, 1'b1, 4'd13, ~reference[13], 1'b0);
    read(4'd13);
    read_all();
    end_sequence();

    // a write and a read after all of it
    begin_sequence("final");
    for (int row = 0; row < 16; row++) write(row[3:0], 16'h0f0f ^ {4{row[3:0]}});
    read_all();
    end_sequence();

    monitor_on = 1'b0;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Ends a run that hangs with a failure, because a run that never prints its
  // counts must not pass.
  initial begin
    #100_000_000;
    $fatal(1, "watchdog: the bench did not finish within 100 us");
  end

endmodule
