SLATO ramp bench
.param vdd=1.8
.param ramp_time=1m
.csparam stop={max(ramp_time + 2.2m, 3.2m)}
.include $ROOT/analog/slato_analog.sp

* Ramp both supplies together from 0 V
* The ramp row takes 1 ms; make ramps runs 10 us and 10 ms as well. The record
* runs 2.2 ms past the ramp, and at least the 3 ms that the figure needs.
Vdd vdd 0 PWL(0 0 {ramp_time} {vdd})
Vdig vdig 0 PWL(0 0 {ramp_time} {vdd})

* Enable the macro from the ramp itself through a kit buffer on the same ramp
xenable vdd 0 0 vdd vdd en_macro sky130_fd_sc_hd__buf_1
xanalog vdd 0 en_macro clk slato_analog

* Release the reset as VDD passes 1.2 V, then let it follow VDD
Vreset rst_n 0 PWL(0 0 {1.2*ramp_time/vdd} 0 {1.2*ramp_time/vdd + 1n} 1.2 {ramp_time} {vdd})

* Run the qualifier in Icarus for clk_ok, with its en tied to the ramp
* osc_en is left unused here, since the enable above comes from VDD.
* The logic sees levels against the ramping supply, as a gate on that supply
* would: en and rst_n against fixed levels under 1.2 V, so that the reset is
* released at 1.2 V at every corner, and clk scaled by VDD, so that a pulse at
* low VDD counts as it would for the sleep domain's own logic.
.model slato_level adc_bridge in_low=0.5 in_high=0.7
.model slato_sense adc_bridge in_low=0.3 in_high=0.7
.model slato_qual_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/slato_qual_cosim.vvp"]
.model slato_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
Bclk_scaled clk_scaled 0 V = v(clk) / max(v(vdd), 0.3)
alevel [vdd rst_n] [en_bit rst_n_bit] slato_level
asense [clk_scaled] [clk_bit] slato_sense
aqualifier [en_bit rst_n_bit clk_bit] [osc_en_bit clk_out_bit clk_ok_bit] slato_qual_vvp
adrive [clk_out_bit clk_ok_bit] [clk_out clk_ok] slato_drive

* Load clk with four kit inputs
xload1 clk 0 0 vdig vdig load1 sky130_fd_sc_hd__inv_1
xload2 clk 0 0 vdig vdig load2 sky130_fd_sc_hd__inv_1
xload3 clk 0 0 vdig vdig load3 sky130_fd_sc_hd__inv_1
xload4 clk 0 0 vdig vdig load4 sky130_fd_sc_hd__inv_1

.control
save vdd rst_n clk clk_out clk_ok
tran 0.1u $&stop

* Write the record
set wr_singlescale
set wr_vecnames
wrdata ramp.dat vdd rst_n clk clk_out clk_ok
.endc

.end
