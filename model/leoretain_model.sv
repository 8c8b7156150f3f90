`timescale 1ps / 1ps

// Real-number model of the analog side of leoretain: the array, the word-line
// drivers, precharge, write drivers and the sense amplifiers. The array is a
// 16 x 16 memory written while a write word line is up and read onto sa_q
// once the read bitline has developed and sae has risen. The access time, the
// read and write energy and the retention current are computed from the
// parameters below, which the model bench measures on the blocks at its own
// corner.
module leoretain_model #(
    // Defaults are the model bench's figures at tt (1.2 V, 27 C) on the
    // extracted array, from signoff sim of the model bench at tt.

    // corner
    parameter real VDD_V  = 1.2,
    parameter real TEMP_C = 27.0,

    // timing, each from ren_row rising except T_PRE_NS and T_LATCH_NS
    parameter real T_WL_NS          = 0.3525,
    parameter real T_PRE_NS         = 0.0935,   // pre_b 10% to 90% at the precharge gates
    parameter real T_SENSE_DELAY_NS = 1.4185,
    parameter real T_LATCH_NS       = 0.6944,   // from sae rising

    // read bitline development
    parameter real C_RBL_FF    = 24.08,
    parameter real I_READ_UA   = 59.81,
    parameter real DV_SENSE_MV = 285.0,         // 150 mV reference offset and 135 mV margin

    // switched capacitance and measured charge per access
    parameter real C_RWL_FF      = 38.76,
    parameter real C_WWL_FF      = 48.11,
    parameter real C_BL_FF       = 17.13,
    parameter real Q_SENSE_FC    = 818.5,       // sense_timing and all sixteen sense amplifiers
    parameter real Q_WL_DRIVE_FC = 22.64,       // one wl_driver less its word line's C x VDD

    // retention current of one block at the settled footed ground
    parameter real I_ARRAY_NA        = 4.975,
    parameter real I_WL_DRIVER_NA    = 0.0979,
    parameter real I_WRITE_DRIVER_NA = 0.0037,
    parameter real I_SENSE_AMP_NA    = 0.0197,
    parameter real I_SENSE_TIMING_NA = 0.3255,
    parameter real I_PRECHARGE_NA    = 0.0247,
    parameter real T_LEAK_C          = 27.0,
    // The footed ground falls as the footer warms, so the array's current
    // rises far more slowly with temperature than a lone device's.
    parameter real LEAK_DECADE_C     = 100.5
) (
    input  logic        pre_b,
    input  logic        wen,
    input  logic [15:0] wd,
    input  logic [15:0] wdb,
    input  logic        samp,
    input  logic        sae,
    input  logic        foot,
    input  logic [15:0] wen_row,
    input  logic [15:0] ren_row,
    input  logic        rep_wen,
    input  logic        rep_ren,
    output logic [15:0] sa_q,
    output logic        pre_fb,
    output logic        rep_wwl,
    output logic        rep_rwl
);

  localparam int Words = 16;
  localparam int Bits = 16;

  // access = max(T_WL + C_RBL * DV / I_READ, T_SENSE_DELAY) + T_LATCH
  // fF * mV / uA gives ps, and fF * V * V gives fJ. The figures are set in
  // their declarations, so that they hold their values from time 0.
  real t_develop_ns = C_RBL_FF * DV_SENSE_MV / I_READ_UA * 1e-3;
  real access_ns = ((T_WL_NS + t_develop_ns > T_SENSE_DELAY_NS) ?
                    T_WL_NS + t_develop_ns : T_SENSE_DELAY_NS) + T_LATCH_NS;

  // Half the columns discharge their rbl in a read and one bitline of every
  // column in a write, and each is restored by precharge from vdda.
  real read_energy_pj = ((2.0 * C_RWL_FF + 0.5 * Bits * C_RBL_FF) * VDD_V * VDD_V
                         + (Q_SENSE_FC + 2.0 * Q_WL_DRIVE_FC) * VDD_V) * 1e-3;
  real write_energy_pj = ((2.0 * C_WWL_FF + Bits * C_BL_FF) * VDD_V * VDD_V
                          + 2.0 * Q_WL_DRIVE_FC * VDD_V) * 1e-3;

  // retention sum, scaled from the leakage runs' temperature
  real leakage_at_run_na = I_ARRAY_NA + 17.0 * I_WL_DRIVER_NA + 16.0 * I_WRITE_DRIVER_NA
                           + 16.0 * I_SENSE_AMP_NA + I_SENSE_TIMING_NA + 16.0 * I_PRECHARGE_NA;
  real retention_ua = leakage_at_run_na * 10.0 ** ((TEMP_C - T_LEAK_C) / LEAK_DECADE_C) * 1e-3;

  // event delays in ps
  localparam real WordLineDelay = T_WL_NS * 1e3;
  localparam real PrechargeDelay = T_PRE_NS * 1e3;
  localparam real LatchDelay = T_LATCH_NS * 1e3;

  // word lines
  logic [15:0] wwl;
  logic [15:0] rwl;

  assign #(WordLineDelay) wwl = wen_row;
  assign #(WordLineDelay) rwl = ren_row;
  assign #(WordLineDelay) rep_wwl = rep_wen;
  assign #(WordLineDelay) rep_rwl = rep_ren;
  assign #(PrechargeDelay) pre_fb = pre_b;

  // array
  logic [Bits-1:0] memory[Words];
  realtime         rwl_rise;

  initial begin
    for (int word = 0; word < Words; word++) memory[word] = 'x;
    sa_q = '0;
    rwl_rise = 0;
  end

  // write while a write word line is up
  always @* begin
    for (int word = 0; word < Words; word++) begin
      if (wwl[word] && wen) begin
        for (int bit_index = 0; bit_index < Bits; bit_index++) begin
          case ({foot, wd[bit_index], wdb[bit_index]})
            3'b110:  memory[word][bit_index] = 1'b1;
            3'b101:  memory[word][bit_index] = 1'b0;
            3'b100:  ;
            default: memory[word][bit_index] = 1'bx;
          endcase
        end
      end
    end
  end

  // read
  always @(posedge (|rwl)) rwl_rise = $realtime;

  function automatic logic [Bits-1:0] read_word();
    logic [Bits-1:0] word_out;
    word_out = 'x;
    if (foot && $countones(rwl) == 1) begin
      for (int word = 0; word < Words; word++) if (rwl[word]) word_out = memory[word];
    end
    return word_out;
  endfunction

  // In Icarus sae rises with ren_row, ahead of the word line, so the
  // development is counted from the word line once it is up.
  always @(posedge sae) begin : resolve
    realtime developed;
    developed = rwl_rise;
    if (!(|rwl)) begin
      wait (|rwl || !sae);
      developed = $realtime;
    end
    developed += t_develop_ns * 1e3;
    if (developed > $realtime) #(developed - $realtime);
    #(LatchDelay);
    if (sae) sa_q = read_word();
  end

  always @(negedge sae) begin
    #(LatchDelay);
    if (!sae) sa_q = '0;
  end

endmodule
