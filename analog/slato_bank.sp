* SLATO mirror bank
.subckt slato_bank vdd vss en enb iin ichg idis ilimp ilimn vfbn vfbp vbp vbn oscb ramp
* iin and vbp are joined in slato_core, so the input unit is a plain diode.
* The input has no cascode: one biased from vpc latched the bank off (see the
* design notes), and the outputs' cascodes keep their V_DS nearly constant

* input branch
XPin iin vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit, 36 um^2 for a 2% mirror sigma

* charge source, four units
XPc1 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit
XPc2 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit
XPc3 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit
XPc4 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit
XPcc ichg vpc pc vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode, small to keep little charge on ichg

* nfet diode leg
XPn pn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit
XPnc vbn vpc pn vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode, a quarter of the charge one
XNnc vbn vnc nn vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode, short for compliance at V_L
XNn nn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit, 32 um^2

* discharge sink, four units
XNd1 nd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit
XNd2 nd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit
XNd3 nd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit
XNd4 nd vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit
XNdc idis vnc nd vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode, small to keep little charge on idis

* pfet cascode bias, about 0.45 V above vss
XPbp vpc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1 $ quarter unit, bias only
XNbp vpc vpc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ sets V(vpc) near one nfet V_GS

* nfet cascode bias, one V_GS plus about 0.15 V
XPbn vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1 $ quarter unit, bias only
* two 8 um devices in series act as one 16 um diode, because the kit's model
* bin for 0.42 x 20 um fails its parameter check at ss
XNbn1 vnc vnc vnc_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long and narrow for the extra 0.15 V
XNbn2 vnc_mid vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ lower half of the same diode

* Schmitt limits, a unit each plus a boost on the side that must win next
* oscb switches the boosts, so at each trip the winning stack has four units
* against the losing one's single unit, while the trip points still follow the
* unit currents. The boosts are unit-length devices because 1 um ones carried
* several times their share and drew 30 nA more at 1.6 V.
XPl ilimp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit, holds out high until V_H
XPlb plb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=18 l=6 as=5.22 ad=5.22 ps=36.58 pd=36.58 nf=1 $ boost, three units
XPls ilimp oscb plb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ boost switch, on while osc is high
XNl ilimn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit, holds out low until V_L
XNlb nlb vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 as=3.48 ad=3.48 ps=24.58 pd=24.58 nf=1 $ boost, three units at the unit length
XNls ilimn oscb nlb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ boost switch, on while osc is low

* top limit clamp, one weak pfet V_SG above the ramp
* Without it ilimp and the Schmitt output sat at vdd while the output was high,
* and their droop from there before the trip at V_H grew with the supply. The
* clamp and the pfet stack see about the same V_SG, so the far stronger stack
* takes the current over at the trip. en cuts the clamp in power-down, where
* XPoffl holds ilimp at vdd and the ramp is at vss.
XPlc plc ramp ilimp ilimp sky130_fd_pr__pfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ about 1/46 of the stack, so it yields at the trip
XNlc plc en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch, long for leakage

* rail levels, fbl one nfet V_GS and fbh a pfet V_SG less an nfet V_GS above it
* The window is the difference of a pfet and an nfet gate voltage, so their
* temperature slopes cancel. A single nfet diode here fell by 1.5 mV/K. XNft is
* a diode rather than a follower from vdd, whose DIBL raised fbh with the supply.
XPfh fbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 as=0.87 ad=0.87 ps=6.58 pd=6.58 nf=1 $ half unit
XPfd fbl fbl fbt fbt sky130_fd_pr__pfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ sets the window with XNft, narrow and long for its slope
XNfl fbl fbl vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 nf=1 $ sets V_L, wide to keep V_H low enough for the pull-up at 1.6 V
XNft fbt fbt fbh vss sky130_fd_pr__nfet_01v8 w=18 l=2 as=5.22 ad=5.22 ps=36.58 pd=36.58 nf=1 $ diode down from fbt, wide and starved for its slope
XNfs fbh vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 as=0.145 ad=0.145 ps=2.08 pd=2.08 nf=1 $ eighth unit, the diode's sink

* rail followers, so that the Schmitt current does not move the rails
XNfn vdd fbh vfbn vss sky130_fd_pr__nfet_01v8 w=18 l=2 as=5.22 ad=5.22 ps=36.58 pd=36.58 nf=1 $ sources the nfet stack current, long against DIBL
XPfp vss fbl vfbp vfbp sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 nf=1 $ sinks the pfet stack current, well on its source

* power-down clamps, pfet gates to vdd and nfet gates to vss
XPoffb vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XPoffl ilimp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ holds the Schmitt output high
XNoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNoffc vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNoffp vpc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNofff fbh enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNofft fbt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNoffq fbl enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
.ends slato_bank
