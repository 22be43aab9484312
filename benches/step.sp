SLATO step bench
.param vdd=1.8
.include $ROOT/analog/slato_analog.sp

* Step both supplies from 1.6 to 2.0 V and back while running
* The step spans the whole supply range at every corner, so the corner's vdd
* is not used and only its process and temperature apply.
Vdd vdd 0 PWL(0 1.6 1.5m 1.6 1.51m 2.0 3.0m 2.0 3.01m 1.6)
Vdig vdig 0 PWL(0 1.6 1.5m 1.6 1.51m 2.0 3.0m 2.0 3.01m 1.6)

* Enable the macro through a kit buffer
Ven en_input 0 PWL(0 0 10u 0 10.001u 1.6)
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
tran 0.1u 4.5m

* Write the record
set wr_singlescale
set wr_vecnames
wrdata step.dat vdd clk
.endc

.end
