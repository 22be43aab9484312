* SLATO ramp and loop inverter
.subckt slato_ramp vdd vss enb ichg idis vbp vbn sch osc ramp

* loop inverter, starved from the bank
XPstarve loop_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ a few unit currents, edge about 1 us
XPinv osc sch loop_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ switch only
XNinv osc sch loop_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ switch only
XNstarve loop_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ a few unit currents, edge about 1 us

* current-starved switches into the capacitor
XPsw ramp osc ichg vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ low drop at 20 nA, small gate load
XNsw ramp osc idis vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ low drop at 20 nA, small gate load

* timing capacitor, top plate on ramp
XCt ramp vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.7 pF at 2 fF/um^2

* power-down clamps
XNclamp ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long, leaks little off the ramp
XNosc osc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ osc low while the starve devices are off
.ends slato_ramp
