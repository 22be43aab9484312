* slato_schmitt quasi-static sweep over the supply
.include $ROOT/analog/slato_iref.sp
.include $ROOT/analog/slato_bank.sp
.include $ROOT/analog/slato_ramp.sp
.include $ROOT/analog/slato_schmitt.sp

.param vdd=1.8
.param supply={vdd}

* supplies, the kit buffer on its own source
Vdd vdd 0 {supply}
Vdig vdig 0 {supply}
Ven en_drive 0 pwl(0 0 10u 0 10.001u {supply})
Xenbuf en_drive 0 0 vdig vdig en sky130_fd_sc_hd__buf_1

* bias chain and Schmitt, loaded by its loop inverter and switches; the swept
* source holds the ramp node, so the loop is open
Xiref vdd 0 en enb vbp slato_iref
Xbank vdd 0 en enb vbp ichg idis ilimp ilimn vfbn vfbp vbp vbn oscb ramp slato_bank
Xschmitt vdd 0 enb ramp sch ilimp ilimn vfbn vfbp slato_schmitt
Xramp vdd 0 enb ichg idis vbp vbn sch osc oscb ramp armb slato_ramp

* input: 1 V/ms up to the supply and back, after the bias has settled
* The trip points are read where the loop inverter's output osc crosses
* mid-supply, because the bank's top limit clamp holds sch's high level one
* V_SG above the ramp, under mid-supply while the ramp is low. They are taken
* from 0.5 ms, after any step of osc while the bias starts
Vin ramp 0 pwl(0 0 0.5m 0 {0.5m + supply*1m} {supply} {0.5m + 2*supply*1m} 0)

.control
save v(ramp) v(sch) v(osc)

alterparam supply=1.6
reset
tran 1u 3.7m
meas tran vh_1v6 find v(ramp) when v(osc)=0.8 rise=1 td=0.5m
meas tran vl_1v6 find v(ramp) when v(osc)=0.8 fall=1 td=0.5m
let dv_1v6 = vh_1v6 - vl_1v6
print dv_1v6

alterparam supply=1.8
reset
tran 1u 4.1m
meas tran vh_1v8 find v(ramp) when v(osc)=0.9 rise=1 td=0.5m
meas tran vl_1v8 find v(ramp) when v(osc)=0.9 fall=1 td=0.5m
let dv_1v8 = vh_1v8 - vl_1v8
print dv_1v8

alterparam supply=2.0
reset
tran 1u 4.5m
meas tran vh_2v0 find v(ramp) when v(osc)=1.0 rise=1 td=0.5m
meas tran vl_2v0 find v(ramp) when v(osc)=1.0 fall=1 td=0.5m
let dv_2v0 = vh_2v0 - vl_2v0
print dv_2v0
.endc
.end
