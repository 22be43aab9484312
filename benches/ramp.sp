SLATO ramp bench
.param vdd=1.8
.include $ROOT/analog/slato_analog.sp
.include $ROOT/benches/slato.sp

* Ramp both supplies together
Vdd vdd 0 PWL(0 0 1m {vdd})
Vdig vdig 0 PWL(0 0 1m {vdd})

* Hold en high from the start and release the reset after the ramp
* en is driven at full level from a bridge, because a source that followed
* Vdd would stay below the qualifier's in_high until 0.7 ms.
.model bench_one d_pullup
.model bench_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
aone en_bit bench_one
adrive [en_bit] [en] bench_drive
Vreset rst_n 0 PWL(0 0 1.05m 0 1.050001m {vdd})

* Run the macro with its qualifier
xslato vdd 0 vdig en rst_n clk clk_out clk_ok slato

* Load clk with four kit inputs
xload1 clk 0 0 vdig vdig load1 sky130_fd_sc_hd__inv_1
xload2 clk 0 0 vdig vdig load2 sky130_fd_sc_hd__inv_1
xload3 clk 0 0 vdig vdig load3 sky130_fd_sc_hd__inv_1
xload4 clk 0 0 vdig vdig load4 sky130_fd_sc_hd__inv_1

.control
save vdd clk
tran 0.1u 3.2m

* Write the record
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vdd clk
.endc

.end
