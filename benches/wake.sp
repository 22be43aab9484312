SLATO wake bench
.param vdd=1.8
.include $ROOT/analog/slato_analog.sp

* Supply the macro and the kit cells separately
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* Pulse the reset
Vreset rst_n 0 PWL(0 0 5u 0 5.001u {vdd})

* Run the qualifier and the enable sequence in Icarus
* The qualifier is wrapped with the bench's sequence in one simulation,
* because only one Icarus d_cosim instance can run in an ngspice run. The
* XSPICE buffers time the disable 10 us after the sixth rising edge of clk
* after clk_ok (the twentieth for the last enable), inside the high phase at
* any frequency up to 16 kHz, and the three re-enables 10 ns, 1 us and 100 us
* after osc_en falls.
Vstart start 0 PWL(0 0 10u 0 10.001u {vdd})
.model slato_sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model slato_sequence d_cosim simulation="ivlng" sim_args=["$ROOT/build/slato_wake_sequence.vvp"]
.model slato_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model hold_delay d_buffer rise_delay=10u fall_delay=1n
.model short_delay d_buffer rise_delay=10n fall_delay=1n
.model middle_delay d_buffer rise_delay=1u fall_delay=1n
.model long_delay d_buffer rise_delay=100u fall_delay=1n
asense [rst_n clk start held short_over middle_over long_over]
+ [rst_n_bit clk_bit start_bit held_bit short_bit middle_bit long_bit] slato_sense
asequence [rst_n_bit clk_bit start_bit held_bit short_bit middle_bit long_bit]
+ [en_bit osc_en_bit clk_out_bit clk_ok_bit hold short middle long] slato_sequence
ahold hold held_delayed hold_delay
ashort short short_delayed short_delay
amiddle middle middle_delayed middle_delay
along long long_delayed long_delay
* Return the delayed bits through analog nodes, since a delayed digital event
* fed straight into d_cosim can land on a time step that ngspice then rejects
adelayed [held_delayed short_delayed middle_delayed long_delayed] [held short_over middle_over long_over] slato_drive
adrive [en_bit osc_en_bit clk_out_bit clk_ok_bit] [en osc_en clk_gated clk_ok] slato_drive

* Enable the macro from osc_en through a kit buffer
xenable osc_en 0 0 vdig vdig en_macro sky130_fd_sc_hd__buf_1
xanalog vdd 0 en_macro clk slato_analog

* Buffer clk_out into one kit input
xoutput clk_gated 0 0 vdig vdig clk_out sky130_fd_sc_hd__clkbuf_1
xoutload clk_out 0 0 vdig vdig out_load sky130_fd_sc_hd__inv_1

* Load clk with four kit inputs
xload1 clk 0 0 vdig vdig load1 sky130_fd_sc_hd__inv_1
xload2 clk 0 0 vdig vdig load2 sky130_fd_sc_hd__inv_1
xload3 clk 0 0 vdig vdig load3 sky130_fd_sc_hd__inv_1
xload4 clk 0 0 vdig vdig load4 sky130_fd_sc_hd__inv_1

* Run long enough for the slowest clock (6 kHz, 167 us) and the wake row
* (1.2 ms): 4 wakes, 38 periods after clk_ok, one more period each to close
* the gate and 0.1 ms of gaps come to 11.9 ms, and 12.5 ms leaves margin.
.control
save vdd en rst_n clk clk_out clk_ok
tran 0.1u 12.5m

* Write the record
set wr_singlescale
set wr_vecnames
wrdata wake.dat vdd en rst_n clk clk_out clk_ok
.endc

.end
