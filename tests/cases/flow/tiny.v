module leoretain_ctrl (clk, rst_n, sa_q, sae, dout);
  input clk;
  input rst_n;
  input sa_q;
  output sae;
  output dout;
  wire clk_n, q, d1, d2;
  sg13g2_inv_1 u_clk_inv (.A(clk), .Y(clk_n));
  sg13g2_dfrbpq_1 end_toggle (.CLK(clk_n), .RESET_B(rst_n), .D(sa_q), .Q(q));
  sg13g2_dfrbpq_1 dout_reg (.CLK(clk_n), .RESET_B(rst_n), .D(sa_q), .Q(dout));
  sg13g2_dlygate4sd3_1 \g_sense_delay[0].u_cell  (.A(q), .X(d1));
  sg13g2_dlygate4sd3_1 \g_sense_delay[1].u_cell  (.A(d1), .X(d2));
  sg13g2_buf_4 u_sae_buf (.A(d2), .X(sae));
endmodule
