* SLATO oscillator core
.include slato_iref.sp
.include slato_bank.sp
.include slato_ramp.sp
.include slato_schmitt.sp

.subckt slato_core vdd vss en enb vbp vbn osc armb

* the reference sinks I_ref from the bank's input, which is the vbp node
Xiref vdd vss en enb vbp slato_iref
Xbank vdd vss en enb vbp ichg idis ilimp ilimn vfbn vfbp vbp vbn oscb slato_bank
Xramp vdd vss enb ichg idis vbp vbn sch osc oscb ramp armb slato_ramp
Xschmitt vdd vss enb ramp sch ilimp ilimn vfbn vfbp slato_schmitt

* estimated wire loads, removed once drawn
Cw_vbp vbp vss 20f $ ideal, estimated wire load of the bias line
Cw_vbn vbn vss 20f $ ideal, estimated wire load of the bias line
Cw_ramp ramp vss 5f $ ideal, estimated wire load
Cw_sch sch vss 2f $ ideal, estimated wire load
Cw_osc osc vss 3f $ ideal, estimated wire load
Cw_oscb oscb vss 2f $ ideal, estimated wire load
Cw_ichg ichg vss 3f $ ideal, estimated wire load
Cw_idis idis vss 3f $ ideal, estimated wire load
.ends slato_core
