* A comparator with a known input offset, the parameter threshold, for the offset search's tests.
.subckt qsp_comparator inp inn clk out vdd vss
bdecide out vss v = v(vdd, vss) * (v(inp, inn) > threshold ? 1 : 0)
rclk clk vss 1meg
.ends qsp_comparator
