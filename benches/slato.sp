* SLATO macro with its qualifier

.subckt slato vdd vss vdig en rst_n clk clk_out clk_ok

* Enable the analog macro from osc_en through a kit buffer
xanalog vdd vss en_macro clk slato_analog
xenable osc_en vss vss vdig vdig en_macro sky130_fd_sc_hd__buf_1

* Run the qualifier in Icarus
* The vectors reach the Verilog wrapper first node highest: [en rst_n clk_raw]
* and [osc_en clk_out clk_ok].
.model slato_sense adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}
.model slato_qual_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/slato_qual_cosim.vvp"]
.model slato_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
asense [en rst_n clk] [en_bit rst_n_bit clk_bit] slato_sense
aqualifier [en_bit rst_n_bit clk_bit] [osc_en_bit clk_out_bit clk_ok_bit] slato_qual_vvp
adrive [osc_en_bit clk_out_bit clk_ok_bit] [osc_en clk_gated clk_ok] slato_drive

* Buffer clk_out into one kit input
xoutput clk_gated vss vss vdig vdig clk_out sky130_fd_sc_hd__clkbuf_1
xoutload clk_out vss vss vdig vdig out_load sky130_fd_sc_hd__inv_1

.ends
