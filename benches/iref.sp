* SLATO reference block bench
.param vdd=1.8
.include $ROOT/analog/slato_iref.sp

* power the block and the buffer apart
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* raise en through a kit buffer at 10 us
Ven ena 0 PWL(0 0 10u 0 10.001u {vdd})
Xbuf ena 0 0 vdig vdig en sky130_fd_sc_hd__buf_1

* load iout with a bank's input diode
Xref vdd 0 en enb iout slato_iref
Vout load iout 0
XMload load load vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1

.control
* integrate with Gear, since trapezoidal ringing adds nA of noise to the load current
option method=gear
save i(vdd) i(vout)
tran 0.2u 500u 0 1u

* measure the power-down current before the enable
meas tran ipd find i(vdd) at=9u
meas tran ipd_out find i(vout) at=9u
let i_pd_na = (-ipd - ipd_out)*1e9

* measure the final and the own supply current
meas tran iref_end find i(vout) at=499u
meas tran itot_end find i(vdd) at=499u
let i_ref_na = iref_end*1e9
let i_block_na = (-itot_end - iref_end)*1e9

* time the start until iout stays within 10% of its final value
let dev = abs(i(vout)/iref_end - 1)
meas tran t_settle when dev=0.1 fall=last
let t_start_us = (t_settle - 10u)*1e6

echo "i_ref_na = $&i_ref_na"
echo "i_block_na = $&i_block_na"
echo "t_start_us = $&t_start_us"
echo "i_pd_na = $&i_pd_na"
.endc
.end
