* SLATO reference block bench
.param vdd=1.8
.include $ROOT/analog/slato_iref.sp

* supply the block and the kit cells apart, with a 50 us dip to 0.4 V at 2.4 ms
Vdd vdd 0 PWL(0 {vdd} 2.4m {vdd} 2.401m 0.4 2.451m 0.4 2.452m {vdd})
Vdig vdig 0 {vdd}

* enable at 10 us, then disable and re-enable after 10 ns, 1 us and 100 us
* Each event starts from the state that the one before left, so a reference still
* down after the dip meets the 10 ns re-enable down too.
Ven ena 0 PWL(0 0 10u 0 10.001u {vdd}
+ 3.6m {vdd} 3.600001m 0 3.60001m 0 3.600011m {vdd}
+ 4.6m {vdd} 4.600001m 0 4.601m 0 4.601001m {vdd}
+ 5.6m {vdd} 5.600001m 0 5.7m 0 5.700001m {vdd})
Xbuf ena 0 0 vdig vdig en sky130_fd_sc_hd__buf_1

* load iout with a bank's input diode
Xref vdd 0 en enb iout slato_iref
Vout load iout 0
XMload load load vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1

* pull the b line to vss for 20 us at 1.2 ms
Vpull gpull 0 PWL(0 0 1.2m 0 1.2001m {vdd} 1.22m {vdd} 1.2201m 0)
XMpull xref.b gpull 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

* ramp a second copy's supply from 0 V in 1 ms, its enable following through a kit buffer
Vramp vramp 0 PWL(0 0 1m {vdd})
Xbufr vramp 0 0 vramp vramp enr sky130_fd_sc_hd__buf_1
Xrefr vramp 0 enr enbr ioutr slato_iref
Voutr loadr ioutr 0
XMloadr loadr loadr vramp vramp sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1

.control
* integrate with Gear, since trapezoidal ringing adds nA of noise to the load current
option method=gear
save i(vdd) i(vout) i(voutr)
tran 0.5u 6.8m 0 2u
let iref = i(vout)
let irefr = i(voutr)

* measure the power-down current before the enable
meas tran ipd find i(vdd) at=9u
meas tran ipd_out find i(vout) at=9u
let i_pd_na = (-ipd - ipd_out)*1e9

* measure the settled and the own supply current
meas tran iref_end find i(vout) at=1.19m
meas tran itot_end find i(vdd) at=1.19m
let i_ref_na = iref_end*1e9
let i_block_na = (-itot_end - iref_end)*1e9

* time the start until iout stays within 10% of its final value
let dev = abs(iref/iref_end - 1)
let t_settle = vecmax((time ge 10u)*(time le 1.19m)*(dev gt 0.1)*time)
let t_start_us = (t_settle - 10u)*1e6
meas tran ipk max i(vout) from=11u to=1.19m
let overshoot_pct = (ipk/iref_end - 1)*100

* recover from each disturbance: current 1 ms later, and the last time outside 10%
* A time at the end of its window means that the current never came back.
meas tran ipull find i(vout) at=2.2m
let t_pull = vecmax((time ge 1.2m)*(time le 2.39m)*(dev gt 0.1)*time)
let i_pull_pct = (ipull/iref_end - 1)*100
let t_pull_us = (t_pull - 1.22m)*1e6
meas tran idip find i(vout) at=3.45m
let t_dip = vecmax((time ge 2.4m)*(time le 3.59m)*(dev gt 0.1)*time)
let i_dip_pct = (idip/iref_end - 1)*100
let t_dip_us = (t_dip - 2.452m)*1e6
meas tran ire10n find i(vout) at=4.59m
let t_re10n = vecmax((time ge 3.6m)*(time le 4.59m)*(dev gt 0.1)*time)
meas tran pk_re10n max i(vout) from=3.601m to=4.59m
let i_re10n_pct = (ire10n/iref_end - 1)*100
let t_re10n_us = (t_re10n - 3.60001m)*1e6
let pk_re10n_pct = (pk_re10n/iref_end - 1)*100
meas tran ire1u find i(vout) at=5.59m
let t_re1u = vecmax((time ge 4.6m)*(time le 5.59m)*(dev gt 0.1)*time)
meas tran pk_re1u max i(vout) from=4.602m to=5.59m
let i_re1u_pct = (ire1u/iref_end - 1)*100
let t_re1u_us = (t_re1u - 4.601m)*1e6
let pk_re1u_pct = (pk_re1u/iref_end - 1)*100
meas tran ire100u find i(vout) at=6.79m
let t_re100u = vecmax((time ge 5.7m)*(time le 6.79m)*(dev gt 0.1)*time)
meas tran pk_re100u max i(vout) from=5.701m to=6.79m
let i_re100u_pct = (ire100u/iref_end - 1)*100
let t_re100u_us = (t_re100u - 5.7m)*1e6
let pk_re100u_pct = (pk_re100u/iref_end - 1)*100

* check the copy on the supply ramp, which has no enable edge
meas tran iramp find i(voutr) at=6.79m
let devr = abs(irefr/iramp - 1)
let t_ramp = vecmax((time ge 0.1m)*(time le 6.79m)*(devr gt 0.1)*time)
let i_ramp_pct = (iramp/iref_end - 1)*100
let t_ramp_ms = t_ramp*1e3

echo "i_ref_na = $&i_ref_na"
echo "i_block_na = $&i_block_na"
echo "i_pd_na = $&i_pd_na"
echo "t_start_us = $&t_start_us"
echo "overshoot_pct = $&overshoot_pct"
echo "i_pull_pct = $&i_pull_pct"
echo "t_pull_us = $&t_pull_us"
echo "i_dip_pct = $&i_dip_pct"
echo "t_dip_us = $&t_dip_us"
echo "i_re10n_pct = $&i_re10n_pct"
echo "t_re10n_us = $&t_re10n_us"
echo "pk_re10n_pct = $&pk_re10n_pct"
echo "i_re1u_pct = $&i_re1u_pct"
echo "t_re1u_us = $&t_re1u_us"
echo "pk_re1u_pct = $&pk_re1u_pct"
echo "i_re100u_pct = $&i_re100u_pct"
echo "t_re100u_us = $&t_re100u_us"
echo "pk_re100u_pct = $&pk_re100u_pct"
echo "i_ramp_pct = $&i_ramp_pct"
echo "t_ramp_ms = $&t_ramp_ms"
set wr_singlescale
wrdata wave.dat iref irefr
.endc
.end
