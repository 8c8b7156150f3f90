module leoretain_ctrl (clk, pre_fb, sa_q, ren_row);
 sg13g2_inv_2 u_clk_inv_24 (.A(clk),
    .Y(clk_n));
 sg13g2_dlygate4sd3_1 u_pre_ready (.A(pre_fb),
    .X(pre_ready));
 sg13g2_and2_1 \g_row[0].u_ren  (.A(read_go),
    .B(row_select[0]),
    .X(ren_row[0]));
 sg13g2_inv_1 \g_sa_q[3].u_load  (.A(sa_q[3]),
    .Y(sa_q_n[3]));
 sg13g2_nand2_1 _072_ (.A(a),
    .B(b),
    .Y(c));
endmodule
