.subckt qsp_divider ph0 fb cal_clk vdd vss
Xtspc ph0 d400 vdd vss qsp_tspc_div2
Xd200 d400 d200 d200b vdd vss qsp_div2
Xfb d200 fb fbb vdd vss qsp_div2
Xcal fb cal_clk cal_clkb vdd vss qsp_div2
.ends qsp_divider
