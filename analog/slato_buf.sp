* SLATO clock buffer
.subckt slato_buf vdd vss enb armb vbp vbn osc clk

* first stage, starved, takes the slow osc edge
XP1s s1p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ a few unit currents
XP1 first osc s1p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch only
XN1 first osc s1n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch only
XN1s s1n vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ a few unit currents
XN1off first enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ defined level in power-down

* second stage, starved NOR with armb, so that clk is low in power-down and until the first charge
XP2s s2p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ about four times the first stage
XP2e s2e armb s2p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ cut in power-down
XP2 second first s2e vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 nf=1 $ switch only
XN2 second first s2n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ switch only
XN2s s2n vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ about four times the first stage
XN2e second armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ holds the chain in power-down

* third stage, small and long to bound the crowbar on a 0.3 us edge
XP3 third second vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ small crowbar
XN3 third second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ small crowbar

* output driver for four hd inputs
XP4 clk third vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ 0.5 um long: at 0.15 um it leaked 31 nA at ff 2.0 V 70 C
XN4 clk third vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ 0.5 um long for leakage
.ends slato_buf
