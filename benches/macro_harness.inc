* leoretain macro in its bench: supplies, reference and output loads

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* reference, 150 mV under vdda through its source impedance
vvref vref_source 0 {vdd-0.15}
rvref vref_source vref 1k
cvref vref 0 1p

xm clk rst_n ret ce we addr0 addr1 addr2 addr3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vref vdda vddd 0 leoretain

* one kit gate on each output
xload0 load0 dout0 vbench 0 sg13g2_inv_1
xload1 load1 dout1 vbench 0 sg13g2_inv_1
xload2 load2 dout2 vbench 0 sg13g2_inv_1
xload3 load3 dout3 vbench 0 sg13g2_inv_1
xload4 load4 dout4 vbench 0 sg13g2_inv_1
xload5 load5 dout5 vbench 0 sg13g2_inv_1
xload6 load6 dout6 vbench 0 sg13g2_inv_1
xload7 load7 dout7 vbench 0 sg13g2_inv_1
xload8 load8 dout8 vbench 0 sg13g2_inv_1
xload9 load9 dout9 vbench 0 sg13g2_inv_1
xload10 load10 dout10 vbench 0 sg13g2_inv_1
xload11 load11 dout11 vbench 0 sg13g2_inv_1
xload12 load12 dout12 vbench 0 sg13g2_inv_1
xload13 load13 dout13 vbench 0 sg13g2_inv_1
xload14 load14 dout14 vbench 0 sg13g2_inv_1
xload15 load15 dout15 vbench 0 sg13g2_inv_1

