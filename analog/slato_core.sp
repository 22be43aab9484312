* SLATO oscillator core
.include slato_iref.sp
.include slato_bank.sp
.include slato_ramp.sp
.include slato_schmitt.sp

.subckt slato_core vdd vss en enb vbp vbn osc armb

* the reference sinks I_ref from the bank's input, which is the vbp node
Xiref vdd vss en enb vbp slato_iref
Xbank vdd vss en enb vbp ichg idis ilimp ilimn vfbn vfbp vbp vbn oscb ramp slato_bank
Xramp vdd vss enb ichg idis vbp vbn sch osc oscb ramp armb slato_ramp
Xschmitt vdd vss enb ramp sch ilimp ilimn vfbn vfbp slato_schmitt
.ends slato_core
