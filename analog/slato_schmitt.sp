* SLATO Schmitt inverter
.subckt slato_schmitt vdd vss enb in out ptop nbot vfbn vfbp
* The feedback drains sit on the follower rails vfbn and vfbp, so both trip
* points are referred to vss. Each pfet well is tied to its own source, because
* body effect from a well on vdd moved V_L with the supply.

* pfet stack, fed from ilimp
XPtop mid_p in ptop ptop sky130_fd_pr__pfet_01v8 w=12 l=0.5 as=3.48 ad=3.48 ps=24.58 pd=24.58 nf=1 $ wide, so the stack carries a unit at V_H even at 1.6 V
XPbot out in mid_p mid_p sky130_fd_pr__pfet_01v8 w=8 l=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 $ sets V_L against XPfp, 4 um^2

* nfet stack, sunk into ilimn
XNtop out in mid_n vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ sets V_H against XNfn, 2 um^2
XNbot mid_n in nbot vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ strong enough for the boost at V_H

* feedback pair, switch size to keep the output light
XNfb vfbn out mid_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum switch, mid_n follows vfbn
XPfb vfbp out mid_p mid_p sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ minimum switch, mid_p follows vfbp

* hold the sink node in power-down
XNoff nbot enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
.ends slato_schmitt
