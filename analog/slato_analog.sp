* SLATO analog macro
.include slato_core.sp
.include slato_buf.sp

.subckt slato_analog vdd vss en clk
Xcore vdd vss en enb vbp vbn osc armb slato_core
Xbuf vdd vss enb armb vbp vbn osc clk slato_buf
Cw_clk clk vss 5f $ ideal, estimated wire load to the hd inputs
.ends slato_analog
