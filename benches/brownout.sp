SLATO brownout bench
.param vdd=1.8
.include $ROOT/analog/slato_analog.sp

* Dip both supplies to 0.4 V for 50 us while enabled
Vdd vdd 0 PWL(0 {vdd} 1m {vdd} 1.001m 0.4 1.051m 0.4 1.052m {vdd})
Vdig vdig 0 PWL(0 {vdd} 1m {vdd} 1.001m 0.4 1.051m 0.4 1.052m {vdd})

* Enable the macro through a kit buffer and keep it enabled
Ven en_input 0 PWL(0 0 10u 0 10.001u {vdd})
xenable en_input 0 0 vdig vdig en sky130_fd_sc_hd__buf_1

* Run the macro
xmacro vdd 0 en clk slato_analog

* Load clk with four kit inputs
xload1 clk 0 0 vdig vdig load1 sky130_fd_sc_hd__inv_1
xload2 clk 0 0 vdig vdig load2 sky130_fd_sc_hd__inv_1
xload3 clk 0 0 vdig vdig load3 sky130_fd_sc_hd__inv_1
xload4 clk 0 0 vdig vdig load4 sky130_fd_sc_hd__inv_1

* Pull the reference's b line to vss for 20 us through a kit nfet
* The line is xiref.b in the schematic and xiref_b, its label in the top
* cell, in the extracted core; the nfet on the name that does not exist
* floats, and slato.measure fails the run if the pull leaves clk undisturbed.
Vpull pull 0 PWL(0 0 3.3m 0 3.301m {vdd} 3.32m {vdd} 3.321m 0)
XMpull xmacro.xcore.xiref_b pull 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XMpull_schematic xmacro.xcore.xiref.b pull 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1

.control
save vdd clk pull
tran 0.2u 6.2m

* Write the record
set wr_singlescale
set wr_vecnames
wrdata brownout.dat vdd clk pull
.endc

.end
