SLATO core bench
.param vdd=1.8
.include $ROOT/analog/slato_core.sp

* Supply the core and the kit cell separately
Vdd vdd 0 {vdd}
Vdig vdig 0 {vdd}

* Enable the core through a kit buffer
Ven en_input 0 PWL(0 0 10u 0 10.001u {vdd})
xenable en_input 0 0 vdig vdig en sky130_fd_sc_hd__buf_1

* Run the core
xcore vdd 0 en enb vbp vbn osc armb slato_core

* Load osc with the clock buffer's first stage, as in analog/slato_buf.sp
XP1s s1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XP1 first osc s1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XN1 first osc s1n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1
XN1s s1n vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1
XN1off first enb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1

.control
save vdd osc vdd#branch
tran 0.1u 1.5m

* Write the record that slato.measure osc reads, with osc as its clock
let idd = -i(Vdd)
let clk = v(osc)
set wr_singlescale
set wr_vecnames
wrdata osc.dat vdd clk idd
.endc

.end
