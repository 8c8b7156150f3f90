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

  logic [1:0]  reset_sync;
  logic        reset_n;
  logic        ret_q;
  logic        accepted;
  logic        start_toggle;
  logic        end_toggle;
  logic        active;
  logic        we_q;
  logic [3:0]  addr_q;
  logic [15:0] din_q;
  logic        write_go;
  logic        read_go;
  logic        precharge_off;
  logic        pre_ready;
  logic        replica_up;
  logic        replica_held;
  logic        footer_on;
  logic [SenseDelayCells:0] sense_delay;
  logic        clk_n;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // access registers
  assign accepted = ce & ~ret & ~ret_q;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      ret_q        <= 1'b0;
      start_toggle <= 1'b0;
      we_q         <= 1'b0;
      addr_q       <= 4'd0;
      din_q        <= 16'd0;
    end else begin
      ret_q        <= ret;
      start_toggle <= start_toggle ^ accepted;
      we_q         <= we;
      addr_q       <= addr;
      din_q        <= din;
    end
  end

  // One clock inverter for every falling-edge register. Left to itself, abc
  // gives each flop an inverter of its own.
  (* keep *) sg13g2_inv_2 u_clk_inv (.A(clk), .Y(clk_n));

  always_ff @(posedge clk_n or negedge reset_n) begin
    if (!reset_n) end_toggle <= 1'b0;
    else          end_toggle <= start_toggle;
  end

  // Both toggles are cleared together when reset is asserted, and the one
  // that clears first could open a pulse on active. Gating with reset_n closes
  // it one gate earlier than either flop can switch.
  assign active = (start_toggle ^ end_toggle) & reset_n;

  // phase sequencer. pre_fb crosses the gate's threshold while pre_b is still
  // rising, and the replica lines cross it before the word lines are fully
  // low, so one kit delay cell on each side keeps the precharge and the word
  // lines apart by a gate delay.
  (* keep *) sg13g2_dlygate4sd3_1 u_pre_ready (.A(pre_fb), .X(pre_ready));
  assign replica_up = rep_wwl | rep_rwl;
  (* keep *) sg13g2_dlygate4sd3_1 u_replica_hold (.A(replica_up), .X(replica_held));

  assign precharge_off = active | replica_up | replica_held;
  assign write_go      = active & we_q & pre_ready;
  assign read_go       = active & ~we_q & pre_ready;

  // row decoder and column controls
  always_comb begin
    for (int row = 0; row < 16; row++) begin
      wen_row[row] = write_go & (addr_q == row);
      ren_row[row] = read_go & (addr_q == row);
    end
  end

  assign rep_wen = write_go;
  assign rep_ren = read_go;
  assign wd      = {16{write_go}} & din_q;
  assign wdb     = {16{write_go}} & ~din_q;

  // The footer opens only with clk low and the last access fully over, so
  // retention can start from the level of ret once the clock has stopped.
  assign footer_on = ~reset_n | ~ret | clk | active | rep_wwl | rep_rwl;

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

  // data-out register
  always_ff @(posedge clk_n or negedge reset_n) begin
    if (!reset_n)               dout <= 16'd0;
    else if (active && !we_q)   dout <= sa_q;
  end

endmodule
