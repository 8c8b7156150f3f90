`timescale 1ps / 1ps

// Reset from power-up, released at several points of the clock cycle
module reset_bench;

  localparam int  Releases   = 7;
  localparam time HalfPeriod = 10000;
  localparam time WatchTime  = 200000;
  localparam time SampleStep = 250;

  // The clock rises at 10 ns and every 20 ns after, so 70 ns is a rising edge.
  function automatic time release_time(input int index);
    case (index)
      0:       return 75000;
      1:       return 85000;
      2:       return 70100;
      3:       return 69900;
      4:       return 70000;
      5:       return 80000;
      default: return 215000;
    endcase
  endfunction

  function automatic string release_point(input int index);
    case (index)
      0:       return "middle of clock high";
      1:       return "middle of clock low";
      2:       return "100 ps after the rising edge";
      3:       return "100 ps before the rising edge";
      4:       return "at the rising edge";
      5:       return "at the falling edge";
      default: return "middle of clock high, ten cycles later";
    endcase
  endfunction

  // ce and we are set from power-up, so every cycle after release writes
  logic        clk = 1'b0;
  logic        ret = 1'b0;
  logic        ce = 1'b1;
  logic        we = 1'b1;
  logic [3:0]  addr = 4'd5;
  logic [15:0] din = 16'h3c5a;

  always #HalfPeriod clk = ~clk;

  int          checks = 0;
  int          failures = 0;
  logic [86:0] unknown_seen[Releases];

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  for (genvar index = 0; index < Releases; index++) begin : g_release
    logic        rst_n;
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
    logic [86:0] outputs;
    logic        released = 1'b0;

    leoretain_macro_model u_macro (.*);

    // The first write after release must open at a rising edge. A word line
    // opened later in the high phase would be cut short by the falling edge.
    time first_write = 0;

    always @(posedge wen)
      if (released && first_write == 0) first_write = $time;

    // rst_n starts unknown and falls at 1 ps, so that every flop sees the edge
    initial begin
      #1 rst_n = 1'b0;
      #(release_time(index) - 51);
      check(dout === 16'd0 && pre_b === 1'b0 && wen === 1'b0 && wd === 16'd0 && wdb === 16'd0
            && samp === 1'b0 && sae === 1'b0 && foot === 1'b1 && wen_row === 16'd0
            && ren_row === 16'd0 && rep_wen === 1'b0 && rep_ren === 1'b0,
            $sformatf("reset state before the release %s", release_point(index)));
      #50 rst_n = 1'b1;
      released = 1'b1;

      // writes only, so dout must still hold its reset value
      #(WatchTime - 1000);
      check(dout === 16'd0, $sformatf("dout kept at 0 with no read, release %s",
                                      release_point(index)));
      check(first_write > 0 && (first_write - HalfPeriod) % (2 * HalfPeriod) < HalfPeriod / 2,
            $sformatf("first write at %0t ps, not early in a high phase, release %s",
                      first_write, release_point(index)));
    end

    // unknown output bits after release, on every change and on a fine grid
    initial unknown_seen[index] = '0;

    task automatic mark_unknowns();
      if (released) begin
        outputs = {dout, pre_b, wen, wd, wdb, samp, sae, foot, wen_row, ren_row, rep_wen, rep_ren};
        for (int bit_index = 0; bit_index < 87; bit_index++)
          if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
            unknown_seen[index][bit_index] = 1'b1;
      end
    endtask

    always @(dout, pre_b, wen, wd, wdb, samp, sae, foot, wen_row, ren_row, rep_wen, rep_ren,
             released) begin
      #1;
      mark_unknowns();
    end

    always #SampleStep mark_unknowns();
  end

  int          unknown_bits;
  int          total_unknowns = 0;
  logic [86:0] seen;
  time         last_release = 0;

  initial begin
    for (int index = 0; index < Releases; index++)
      if (release_time(index) > last_release) last_release = release_time(index);
    #(last_release + WatchTime);

    for (int index = 0; index < Releases; index++) begin
      seen         = unknown_seen[index];
      unknown_bits = $countones(seen);
      total_unknowns += unknown_bits;
      $display("release %-40s %2d unknown output bits", release_point(index), unknown_bits);
    end

    $display("reset_unknowns = %0d", total_unknowns);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
