SLATO wake bench
.param vdd=1.8
.include $ROOT/analog/slato_analog.sp
.include $ROOT/benches/slato.sp

* Supply the macro and the kit cells separately
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* Pulse the reset
Vreset rst_n 0 PWL(0 0 5u 0 5.001u {vdd})

* Run the macro with its qualifier
xslato vdd 0 vdig en rst_n clk clk_out clk_ok slato

* Load clk with four kit inputs
xload1 clk 0 0 vdig vdig load1 sky130_fd_sc_hd__inv_1
xload2 clk 0 0 vdig vdig load2 sky130_fd_sc_hd__inv_1
xload3 clk 0 0 vdig vdig load3 sky130_fd_sc_hd__inv_1
xload4 clk 0 0 vdig vdig load4 sky130_fd_sc_hd__inv_1

* Enable, then disable from clk
* Six flops count the rising edges of clk after clk_ok, and the sixth edge
* drops en 10 us later, inside the high phase at any frequency up to 16 kHz.
* The bench's own bridges use one threshold so that they never report x.
Vstart start 0 PWL(0 0 10u 0 10.001u {vdd})
.model bench_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model bench_flop d_dff
.model bench_delay d_buffer rise_delay=10u fall_delay=1n
.model bench_one d_pullup
.model bench_and d_and
.model bench_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
abench_sense [start clk clk_ok] [start_bit clk_bit ok_bit] bench_sense
acount1 ok_bit clk_bit null null count1 null bench_flop
acount2 count1 clk_bit null null count2 null bench_flop
acount3 count2 clk_bit null null count3 null bench_flop
acount4 count3 clk_bit null null count4 null bench_flop
acount5 count4 clk_bit null null count5 null bench_flop
acount6 count5 clk_bit null null count6 null bench_flop
adelay count6 stop bench_delay
aone one bench_one
adone one stop null null done null bench_flop
aenable [start_bit ~done] en_bit bench_and
adrive [en_bit] [en] bench_drive

.control
save vdd en rst_n clk clk_out clk_ok
tran 0.1u 2.6m

* Write the record
set wr_singlescale
set wr_vecnames
wrdata wake.dat vdd en rst_n clk clk_out clk_ok
.endc

.end
