* SLATO mirror bank
.subckt slato_bank vdd vss en enb iin ichg idis ilimp ilimn vfbn vfbp vbp vbn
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
XPcc ichg vpc pc vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 $ cascode, short for headroom at ss 1.6 V

* Schmitt top limit, one unit without cascode because ptop sits 0.3 V under vdd at 1.6 V
XPl ilimp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit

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
XNdc idis vnc nd vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 $ cascode at four times the leg one

* Schmitt bottom limit, one unit
XNl nl vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit
XNlc ilimn vnc nl vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode as the leg one

* pfet cascode bias, about 0.45 V above vss
XPbp vpc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1 $ quarter unit, bias only
XNbp vpc vpc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ sets V(vpc) near one nfet V_GS

* nfet cascode bias, one V_GS plus about 0.15 V
XPbn vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 as=0.435 ad=0.435 ps=3.58 pd=3.58 nf=1 $ quarter unit, bias only
* two 8 um devices in series act as one 16 um diode, because the kit's model
* bin for 0.42 x 20 um fails its parameter check at ss
XNbn1 vnc vnc vnc_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long and narrow for the extra 0.15 V
XNbn2 vnc_mid vnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ lower half of the same diode

* feedback rail vfbp, sinks up to the top limit current and feeds vfbn
XPfp1 vfbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit
XPfp2 vfbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit
XPfp3 vfbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ unit, three cover the vfbn leg and its load
XNfp2 vfbp vfbp fp vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ two long stacked diodes set vfbp near 1.2 V, hence V_L
XNfp1 fp fp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ lower diode

* feedback rail vfbn, one pfet V_SG under vfbp
* Taking vfbn from vfbp cancels the rail's temperature coefficient in V_H
* against the one of V_L; a plain nfet diode gave -2.4 mV/K on V_H and a
* 31% drift of the frequency at constant current
XPfn vfbn vfbn vfbp vfbp sky130_fd_pr__pfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ drops about 0.8 V, well on its source
XNfn vfbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ unit sink that biases the drop

* power-down clamps, pfet gates to vdd and nfet gates to vss
XPoffb vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XPoffl ilimp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ holds the Schmitt output high
XNoffn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNoffc vnc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNoffp vpc enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNofff vfbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
XNoffq vfbp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ long for leakage
.ends slato_bank
