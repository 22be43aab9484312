SLATO supply bench
.param vdd=1.8
.param supply=1.8
.include $ROOT/analog/slato_analog.sp

* Supply the macro and the kit cells separately
Vdd vdd 0 {supply}
Vdig vdig 0 {supply}

* Enable the macro through a kit buffer
Ven en_input 0 PWL(0 0 10u 0 10.001u {supply})
xenable en_input 0 0 vdig vdig en sky130_fd_sc_hd__buf_1

* Run the macro
xmacro vdd 0 en clk slato_analog

* Load clk with four kit inputs
xload1 clk 0 0 vdig vdig load1 sky130_fd_sc_hd__inv_1
xload2 clk 0 0 vdig vdig load2 sky130_fd_sc_hd__inv_1
xload3 clk 0 0 vdig vdig load3 sky130_fd_sc_hd__inv_1
xload4 clk 0 0 vdig vdig load4 sky130_fd_sc_hd__inv_1

.control
save vdd clk
set wr_singlescale
set wr_vecnames

* Run one start-up at each end of the supply range and in its middle
alterparam supply=1.6
reset
tran 0.1u 1.5m
wrdata supply_1v6.dat vdd clk
destroy all

alterparam supply=1.8
reset
tran 0.1u 1.5m
wrdata supply_1v8.dat vdd clk
destroy all

alterparam supply=2.0
reset
tran 0.1u 1.5m
wrdata supply_2v0.dat vdd clk
.endc

.end
