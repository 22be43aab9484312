SLATO pd bench
.param vdd=1.8
.include $ROOT/analog/slato_analog.sp

* Supply the macro and the kit cells separately
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* Enable the macro through a kit buffer
* en falls at 0.8 ms so that three rising edges of clk come first even at 6 kHz.
Ven en_input 0 PWL(0 0 10u 0 10.001u {vdd} 0.8m {vdd} 0.800001m 0)
xenable en_input 0 0 vdig vdig en sky130_fd_sc_hd__buf_1

* Run the macro
xmacro vdd 0 en clk slato_analog

* Load clk with four kit inputs
xload1 clk 0 0 vdig vdig load1 sky130_fd_sc_hd__inv_1
xload2 clk 0 0 vdig vdig load2 sky130_fd_sc_hd__inv_1
xload3 clk 0 0 vdig vdig load3 sky130_fd_sc_hd__inv_1
xload4 clk 0 0 vdig vdig load4 sky130_fd_sc_hd__inv_1

.control
save vdd en clk vdd#branch
tran 0.1u 2.4m

* Write the record
let idd = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata pd.dat vdd en clk idd
.endc

.end
