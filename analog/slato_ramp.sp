* SLATO ramp and loop inverter
.subckt slato_ramp vdd vss enb ichg idis vbp vbn sch osc oscb ramp armb

* loop inverter, ratioed so that osc moves only after the Schmitt has regenerated
* A symmetric starved inverter flipped as soon as sch drooped by a pfet threshold,
* before the Schmitt had decided, and at ff 2.0 V 70 C the loop then ran at 140 kHz
* around V_H. The weak pull-up and long pull-down put the threshold near 0.5 V,
* between the two regeneration points of the Schmitt output.
XPstarve loop_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ one unit at the unit length, weak pull-up at every corner
XPinv osc sch loop_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum switch, light load on sch
XNinv osc sch loop_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long, the threshold is its V_GS at the pull-up current
XNstarve loop_n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ eight units, never the limit

* boost select, oscb is osc inverted and drives the limit boosts in the bank
XPbstarve boost_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ about one unit
XPbinv oscb osc boost_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch only
XNbinv oscb osc boost_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch only
XNbstarve boost_n vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ about one unit

* current-starved switches into the capacitor
XPsw ramp osc ichg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ low drop at 20 nA, small gate load
XNsw ramp osc idis vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ low drop at 20 nA, small gate load

* timing capacitor, top plate on ramp
XCt ramp vss sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5 $ 1.40 pF, sized for 10 kHz at tt on the extracted core

* arming latch, holds the clock off until the first charge
* Without it the clock pulsed while VDD ramped with the enable following it, because
* the unbiased Schmitt let osc float high. armb starts high at power-up (its
* capacitor to vdd and arm's to vss), and falls once the ramp passes an nfet
* threshold, which only a real charge reaches.
XParm arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ weak, so the reset wins at power-down
XNarm arm armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ latch inverter
XParmb armb arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ weak, so the set wins
XNarmb armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ latch inverter
XNset armb ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ sets the latch as the ramp passes V_TN
XNrst arm enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ clears the latch in power-down
XCarm vss arm vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ gate capacitor, power-up bias to disarmed
XCarmb vdd armb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ gate capacitor, power-up bias to disarmed

* power-down clamps
XNclamp ramp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long, leaks little off the ramp
XNosc osc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ osc low while the starve devices are off
XNoscb oscb enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ boosts off in power-down
.ends slato_ramp
