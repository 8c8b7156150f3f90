`timescale 1ps / 1ps

// Control logic of the leoretain macro. An accepted access is registered at
// the rising clock edge and occupies the high phase. Precharge is released
// first, the word line and the write or sense controls follow once pre_b has
// reached the far end, and precharge returns only after the replica word lines
// have fallen. Sense enable comes from a line of kit delay cells, and the
// data-out register takes the sense-amplifier outputs at the falling edge.
module leoretain_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ret,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [15:0] sa_q,
    input  logic        pre_fb,
    input  logic        rep_wwl,
    input  logic        rep_rwl,
    output logic [15:0] dout,
    output logic        pre_b,
    output logic        wen,
    output logic [15:0] wd,
    output logic [15:0] wdb,
    output logic        samp,
    output logic        sae,
    output logic        foot,
    output logic [15:0] wen_row,
    output logic [15:0] ren_row,
    output logic        rep_wen,
    output logic        rep_ren
);

  // 0.35 ns a cell at typical, so sae follows ren_row by about 1.5 ns
  localparam int SenseDelayCells = 4;

  logic        clk_n;
  logic [15:0] sa_q_n;
  logic        replica_up;
  logic        replica_held;
  logic        pre_ready;
  logic        precharge_off;
  logic        write_phase;
  logic        read_phase;
  logic        write_go;
  logic        read_go;
  logic [15:0] row_select;
  logic [15:0] din_q;
  logic        footer_on;
  logic [SenseDelayCells:0] sense_delay;

  // One clock inverter for every falling-edge register. Left to itself, abc
  // gives each flop an inverter of its own.
  (* keep *) sg13g2_inv_2 u_clk_inv (.A(clk), .Y(clk_n));

  // The logic reads sa_q through an inverter equal to the load on sa_qb, so
  // both latch nodes of the sense amplifier see the same gate.
  for (genvar column = 0; column < 16; column++) begin : g_sa_q
    (* keep *) sg13g2_inv_1 u_load (.A(sa_q[column]), .Y(sa_q_n[column]));
  end

  // pre_fb crosses the gate's threshold while pre_b is still rising, and the
  // replica lines cross it before the word lines are fully low, so one kit
  // delay cell on each side keeps the precharge and the word lines apart by a
  // gate delay.
  (* keep *) sg13g2_or2_1 u_replica_up (.A(rep_wwl), .B(rep_rwl), .X(replica_up));
  (* keep *) sg13g2_dlygate4sd3_1 u_replica_hold (.A(replica_up), .X(replica_held));
  (* keep *) sg13g2_dlygate4sd3_1 u_pre_ready (.A(pre_fb), .X(pre_ready));

  // Every cell that drives an analog block or reads one is instantiated here
  // and the rest is in the core, so that the long macro benches can run the
  // core in Icarus and keep these cells as transistors.
  leoretain_ctrl_core u_core (
      .clk          (clk),
      .clk_n        (clk_n),
      .rst_n        (rst_n),
      .ret          (ret),
      .ce           (ce),
      .we           (we),
      .addr         (addr),
      .din          (din),
      .sa_q_n       (sa_q_n),
      .replica_up   (replica_up),
      .replica_held (replica_held),
      .dout         (dout),
      .precharge_off(precharge_off),
      .write_phase  (write_phase),
      .read_phase   (read_phase),
      .row_select   (row_select),
      .din_q        (din_q),
      .footer_on    (footer_on)
  );

  // phase gates, released by the far end of pre_b
  (* keep *) sg13g2_and2_2 u_write_go (.A(write_phase), .B(pre_ready), .X(write_go));
  (* keep *) sg13g2_and2_2 u_read_go (.A(read_phase), .B(pre_ready), .X(read_go));

  // row enables. The replica row's enables pass through the same gate as a
  // selected row's, so the replica lines fall no earlier than the word lines.
  for (genvar row = 0; row < 16; row++) begin : g_row
    (* keep *) sg13g2_and2_1 u_wen (.A(write_go), .B(row_select[row]), .X(wen_row[row]));
    (* keep *) sg13g2_and2_1 u_ren (.A(read_go), .B(row_select[row]), .X(ren_row[row]));
  end

  (* keep *) sg13g2_and2_1 u_rep_wen (.A(write_go), .B(1'b1), .X(rep_wen));
  (* keep *) sg13g2_and2_1 u_rep_ren (.A(read_go), .B(1'b1), .X(rep_ren));

  // write data, both low outside a write
  for (genvar column = 0; column < 16; column++) begin : g_data
    (* keep *) sg13g2_and2_1 u_wd (.A(write_go), .B(din_q[column]), .X(wd[column]));
    (* keep *) sg13g2_nor2b_1 u_wdb (.A(din_q[column]), .B_N(write_go), .Y(wdb[column]));
  end

  // sense delay line
  assign sense_delay[0] = read_go;

  for (genvar stage = 0; stage < SenseDelayCells; stage++) begin : g_sense_delay
    (* keep *)
    sg13g2_dlygate4sd3_1 u_cell (.A(sense_delay[stage]), .X(sense_delay[stage+1]));
  end

  // Each of these nets crosses all sixteen columns or drives the footer, so it
  // gets a kit buffer of its own instead of the last gate of the logic.
  (* keep *) sg13g2_buf_4 u_pre_b_buf (.A(precharge_off), .X(pre_b));
  (* keep *) sg13g2_buf_4 u_wen_buf   (.A(write_go),      .X(wen));
  (* keep *) sg13g2_buf_4 u_samp_buf  (.A(read_go),       .X(samp));
  (* keep *) sg13g2_buf_4 u_sae_buf   (.A(sense_delay[SenseDelayCells]), .X(sae));
  (* keep *) sg13g2_buf_4 u_foot_buf  (.A(footer_on),     .X(foot));

endmodule


// Registers of leoretain_ctrl and the gates between them. It holds the reset
// synchroniser, the retention guard, the access registers and the toggle pair
// that marks the high phase of an accepted access, the row decoder, the footer
// condition and the data-out register. It has no delays of its own, so the
// same source runs in Icarus for the long macro benches.
module leoretain_ctrl_core (
    input  logic        clk,
    input  logic        clk_n,
    input  logic        rst_n,
    input  logic        ret,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic [15:0] sa_q_n,
    input  logic        replica_up,
    input  logic        replica_held,
    output logic [15:0] dout,
    output logic        precharge_off,
    output logic        write_phase,
    output logic        read_phase,
    output logic [15:0] row_select,
    output logic [15:0] din_q,
    output logic        footer_on
);

  logic [1:0] reset_sync;
  logic       reset_n;
  logic       ret_released;
  logic       accepted;
  logic       start_toggle;
  logic       end_toggle;
  logic       active;
  logic       we_q;
  logic [3:0] addr_q;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Retention guard. ret clears it at once, also with the clock stopped, and
  // the first rising edge after ret has fallen sets it again, so the access
  // offered at that edge is refused. The kit's flip-flops have a reset but no
  // set, so the guard is kept as its complement, ret_released.
  always_ff @(posedge clk or posedge ret) begin
    if (ret) ret_released <= 1'b0;
    else     ret_released <= 1'b1;
  end

  assign accepted = ce & ret_released;

  // access registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      start_toggle <= 1'b0;
      we_q         <= 1'b0;
      addr_q       <= 4'd0;
      din_q        <= 16'd0;
    end else begin
      start_toggle <= start_toggle ^ accepted;
      we_q         <= we;
      addr_q       <= addr;
      din_q        <= din;
    end
  end

  always_ff @(posedge clk_n or negedge reset_n) begin
    if (!reset_n) end_toggle <= 1'b0;
    else          end_toggle <= start_toggle;
  end

  // Both toggles are cleared together when reset is asserted, and the one
  // that clears first could open a pulse on active. Gating with reset_n closes
  // it one gate earlier than either flop can switch.
  assign active = (start_toggle ^ end_toggle) & reset_n;

  // phases and row decoder
  assign precharge_off = active | replica_up | replica_held;
  assign write_phase   = active & we_q;
  assign read_phase    = active & ~we_q;

  always_comb begin
    for (int row = 0; row < 16; row++) row_select[row] = (addr_q == row);
  end

  // The footer opens only with clk low and the last access fully over, so
  // retention can start from the level of ret once the clock has stopped. It
  // follows ret in reset too, because a reset at key-off may come with the
  // clock already stopped and would otherwise hold the footer on for good.
  assign footer_on = ~ret | clk | active | replica_up;

  // data-out register
  always_ff @(posedge clk_n or negedge reset_n) begin
    if (!reset_n)        dout <= 16'd0;
    else if (read_phase) dout <= ~sa_q_n;
  end

endmodule
