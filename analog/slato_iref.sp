* SLATO current reference

.subckt slato_iref vdd vss en enb iout

* make enb from en, stretched, and ens from enb
* Every power-down clamp of this block follows enb or ens, and any low pulse on
* en, even a few ns long, holds them on for about a microsecond. A short pulse
* on a fast inverter only dented the bias lines, and the loop then crept back
* from a fifth of its current for a millisecond; a whole power-down restarts.
XMINVP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ strong: lifts enb and MCEN within a 10 ns pulse at ss, 1.6 V
XMCEN vss enb vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 $ about 0.55 pF on enb, so that MINVN holds the clamps on until p, a, b and g have reached their rails at 1.6 V, 0 C
XMINVN_1 enb en minvn_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ 4 S units in series: weak, so enb falls slowly and the clamps finish
XMINVN_2 minvn_1 en minvn_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MINVN unit
XMINVN_3 minvn_2 en minvn_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MINVN unit
XMINVN_4 minvn_3 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MINVN unit
XMENSP ens enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long for leakage in power-down
XMENSN ens enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ follows enb's fast rise

* mirror the Wilson current
XMQ10_1_1 a a mq10_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ diode, 2 strings of 8 N units (2 um x 2.4 um), 77 um2; the unit length tilts I_ref over temperature
XMQ10_1_2 mq10_1_1 a mq10_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_1_3 mq10_1_2 a mq10_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_1_4 mq10_1_3 a mq10_1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_1_5 mq10_1_4 a mq10_1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_1_6 mq10_1_5 a mq10_1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_1_7 mq10_1_6 a mq10_1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_1_8 mq10_1_7 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_1 a a mq10_2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_2 mq10_2_1 a mq10_2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_3 mq10_2_2 a mq10_2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_4 mq10_2_3 a mq10_2_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_5 mq10_2_4 a mq10_2_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_6 mq10_2_5 a mq10_2_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_7 mq10_2_6 a mq10_2_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_2_8 mq10_2_7 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ2_1_1 g a mq2_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ input device, 4 strings of 16 N units: the K of Q10 at four times its area, 307 um2
XMQ2_1_2 mq2_1_1 a mq2_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_3 mq2_1_2 a mq2_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_4 mq2_1_3 a mq2_1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_5 mq2_1_4 a mq2_1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_6 mq2_1_5 a mq2_1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_7 mq2_1_6 a mq2_1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_8 mq2_1_7 a mq2_1_8 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_9 mq2_1_8 a mq2_1_9 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_10 mq2_1_9 a mq2_1_10 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_11 mq2_1_10 a mq2_1_11 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_12 mq2_1_11 a mq2_1_12 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_13 mq2_1_12 a mq2_1_13 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_14 mq2_1_13 a mq2_1_14 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_15 mq2_1_14 a mq2_1_15 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_1_16 mq2_1_15 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_1 g a mq2_2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_2 mq2_2_1 a mq2_2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_3 mq2_2_2 a mq2_2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_4 mq2_2_3 a mq2_2_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_5 mq2_2_4 a mq2_2_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_6 mq2_2_5 a mq2_2_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_7 mq2_2_6 a mq2_2_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_8 mq2_2_7 a mq2_2_8 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_9 mq2_2_8 a mq2_2_9 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_10 mq2_2_9 a mq2_2_10 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_11 mq2_2_10 a mq2_2_11 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_12 mq2_2_11 a mq2_2_12 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_13 mq2_2_12 a mq2_2_13 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_14 mq2_2_13 a mq2_2_14 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_15 mq2_2_14 a mq2_2_15 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_2_16 mq2_2_15 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_1 g a mq2_3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_2 mq2_3_1 a mq2_3_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_3 mq2_3_2 a mq2_3_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_4 mq2_3_3 a mq2_3_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_5 mq2_3_4 a mq2_3_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_6 mq2_3_5 a mq2_3_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_7 mq2_3_6 a mq2_3_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_8 mq2_3_7 a mq2_3_8 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_9 mq2_3_8 a mq2_3_9 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_10 mq2_3_9 a mq2_3_10 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_11 mq2_3_10 a mq2_3_11 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_12 mq2_3_11 a mq2_3_12 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_13 mq2_3_12 a mq2_3_13 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_14 mq2_3_13 a mq2_3_14 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_15 mq2_3_14 a mq2_3_15 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3_16 mq2_3_15 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_1 g a mq2_4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_2 mq2_4_1 a mq2_4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_3 mq2_4_2 a mq2_4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_4 mq2_4_3 a mq2_4_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_5 mq2_4_4 a mq2_4_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_6 mq2_4_5 a mq2_4_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_7 mq2_4_6 a mq2_4_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_8 mq2_4_7 a mq2_4_8 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_9 mq2_4_8 a mq2_4_9 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_10 mq2_4_9 a mq2_4_10 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_11 mq2_4_10 a mq2_4_11 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_12 mq2_4_11 a mq2_4_12 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_13 mq2_4_12 a mq2_4_13 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_14 mq2_4_13 a mq2_4_14 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_15 mq2_4_14 a mq2_4_15 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4_16 mq2_4_15 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ11_1_1 vdd b mq11_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ output device, 8 strings of 2 S units (0.5 um x 20 um), 160 um2; Q3's unit, so their corner shifts cancel
XMQ11_1_2 mq11_1_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_2_1 vdd b mq11_2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_2_2 mq11_2_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_3_1 vdd b mq11_3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_3_2 mq11_3_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_4_1 vdd b mq11_4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_4_2 mq11_4_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_5_1 vdd b mq11_5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_5_2 mq11_5_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_6_1 vdd b mq11_6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_6_2 mq11_6_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_7_1 vdd b mq11_7_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_7_2 mq11_7_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_8_1 vdd b mq11_8_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit
XMQ11_8_2 mq11_8_1 b a vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11 unit

* set V_BIAS with the diode Q3
XMQ3_1 b b mq3_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ diode in moderate inversion, 12 S units in series, 120 um2
XMQ3_2 mq3_1_1 b mq3_1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_3 mq3_1_2 b mq3_1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_4 mq3_1_3 b mq3_1_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_5 mq3_1_4 b mq3_1_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_6 mq3_1_5 b mq3_1_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_7 mq3_1_6 b mq3_1_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_8 mq3_1_7 b mq3_1_8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_9 mq3_1_8 b mq3_1_9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_10 mq3_1_9 b mq3_1_10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_11 mq3_1_10 b mq3_1_11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_12 mq3_1_11 b g vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit

* drive the current-source stage
XMQ9_1_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ 36 units of 2 um x 8 um, 576 um2; Q10's width, longer to flatten I_ref over temperature; the count sets I_ref
XMQ9_2_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_3_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_4_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_5_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_6_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_7_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_8_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_9_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_10_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_11_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_12_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_13_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_14_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_15_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_16_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_17_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_18_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_19_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_20_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_21_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_22_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_23_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_24_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_25_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_26_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_27_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_28_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_29_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_30_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_31_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_32_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_33_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_34_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_35_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9_36_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q9 unit
XMQ9C p b c9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ narrow cascode: holds Q9's drain near 0.45 V at any supply

* copy the Wilson current into iout
XMQ10O_1_1 o o mq10o_1_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ output diode, twice Q10, on its own node so that the copy loads b and not a
XMQ10O_1_2 mq10o_1_1 o mq10o_1_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_1_3 mq10o_1_2 o mq10o_1_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_1_4 mq10o_1_3 o mq10o_1_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_1_5 mq10o_1_4 o mq10o_1_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_1_6 mq10o_1_5 o mq10o_1_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_1_7 mq10o_1_6 o mq10o_1_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_1_8 mq10o_1_7 o vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_1 o o mq10o_2_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_2 mq10o_2_1 o mq10o_2_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_3 mq10o_2_2 o mq10o_2_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_4 mq10o_2_3 o mq10o_2_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_5 mq10o_2_4 o mq10o_2_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_6 mq10o_2_5 o mq10o_2_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_7 mq10o_2_6 o mq10o_2_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_2_8 mq10o_2_7 o vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_1 o o mq10o_3_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_2 mq10o_3_1 o mq10o_3_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_3 mq10o_3_2 o mq10o_3_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_4 mq10o_3_3 o mq10o_3_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_5 mq10o_3_4 o mq10o_3_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_6 mq10o_3_5 o mq10o_3_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_7 mq10o_3_6 o mq10o_3_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_3_8 mq10o_3_7 o vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_1 o o mq10o_4_1 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_2 mq10o_4_1 o mq10o_4_2 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_3 mq10o_4_2 o mq10o_4_3 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_4 mq10o_4_3 o mq10o_4_4 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_5 mq10o_4_4 o mq10o_4_5 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_6 mq10o_4_5 o mq10o_4_6 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_7 mq10o_4_6 o mq10o_4_7 vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ10O_4_8 mq10o_4_7 o vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10O unit
XMQ11O_1_1 iout b mq11o_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ twice Q11: with Q10O it copies 2 I_W from b
XMQ11O_1_2 mq11o_1_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_2_1 iout b mq11o_2_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_2_2 mq11o_2_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_3_1 iout b mq11o_3_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_3_2 mq11o_3_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_4_1 iout b mq11o_4_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_4_2 mq11o_4_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_5_1 iout b mq11o_5_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_5_2 mq11o_5_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_6_1 iout b mq11o_6_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_6_2 mq11o_6_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_7_1 iout b mq11o_7_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_7_2 mq11o_7_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_8_1 iout b mq11o_8_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_8_2 mq11o_8_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_9_1 iout b mq11o_9_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_9_2 mq11o_9_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_10_1 iout b mq11o_10_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_10_2 mq11o_10_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_11_1 iout b mq11o_11_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_11_2 mq11o_11_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_12_1 iout b mq11o_12_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_12_2 mq11o_12_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_13_1 iout b mq11o_13_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_13_2 mq11o_13_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_14_1 iout b mq11o_14_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_14_2 mq11o_14_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_15_1 iout b mq11o_15_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_15_2 mq11o_15_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_16_1 iout b mq11o_16_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit
XMQ11O_16_2 mq11o_16_1 b o vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q11O unit

* return Q9's current to b
XMP1_1_1 p p mp1_1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ diode, 2 strings of 2 units (4 um x 9 um), 144 um2 for the mirror ratio
XMP1_1_2 mp1_1_1 p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ MP1 unit
XMP1_2_1 p p mp1_2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ MP1 unit
XMP1_2_2 mp1_2_1 p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ MP1 unit
XMP2_1_1 b p mp2_1_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ as MP1
XMP2_1_2 mp2_1_1 p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ MP2 unit
XMP2_2_1 b p mp2_2_1 vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ MP2 unit
XMP2_2_2 mp2_2_1 p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=9 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ MP2 unit

* kick the loop while its current is missing
* MSUT lifts k while b sits low under p. MSUP then holds k and MSUI pulls p down
* until the sensed Wilson current outweighs MSUP's share of the kick. A pull on
* b lets MSUT fire again, and a supply dip is first emptied by the dip reset.
* MSUT's gate area couples b to p, which follows vdd. Keep it small, because
* 20 um2 of it caused most of a 14% move of I_ref, lasting 400 us, after a
* 0.4 V supply step. It is not shorter either, because p - b reaches 0.2 V at
* 2.0 V and a 0.42/1 um MSUT leaked enough there to raise I_ref by 6% at ff,
* 70 C.
XMSUT_1 k b p p sky130_fd_pr__pfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ on while p - b exceeds a pfet threshold, so while the loop carries no current; own n-well on p lowers that threshold; small gate, see above
XMSUB_1 k b kc vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ opens the sense only with b up, because a keeps its charge after a disturbance
XMSUC_1_1 kc a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ five N units in parallel: 20 times the Wilson current; a fifth unit ends the kick a little earlier, which took the overshoot after a 10 ns re-enable back under the wake rows' 5% on the extracted core at tt
XMSUC_2_1 kc a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ MSUC unit
XMSUC_3_1 kc a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ MSUC unit
XMSUC_4_1 kc a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ MSUC unit
XMSUC_5_1 kc a vss vss sky130_fd_pr__nfet_01v8 w=2 l=2.4 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ MSUC unit
XMSUP_1 k p msup_1_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=14 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ copy of MP1 at 1/25 by aspect ratio, holds k during the kick
XMSUP_2 msup_1_1 p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=14 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUP unit
XMSUI p k sul vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ pulls p down while k is high
XMSUL_1 sul vdd msul_1_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ 24 units in series limit the kick
XMSUL_2 msul_1_1 vdd msul_1_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_3 msul_1_2 vdd msul_1_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_4 msul_1_3 vdd msul_1_4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_5 msul_1_4 vdd msul_1_5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_6 msul_1_5 vdd msul_1_6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_7 msul_1_6 vdd msul_1_7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_8 msul_1_7 vdd msul_1_8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_9 msul_1_8 vdd msul_1_9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_10 msul_1_9 vdd msul_1_10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_11 msul_1_10 vdd msul_1_11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_12 msul_1_11 vdd msul_1_12 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_13 msul_1_12 vdd msul_1_13 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_14 msul_1_13 vdd msul_1_14 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_15 msul_1_14 vdd msul_1_15 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_16 msul_1_15 vdd msul_1_16 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_17 msul_1_16 vdd msul_1_17 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_18 msul_1_17 vdd msul_1_18 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_19 msul_1_18 vdd msul_1_19 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_20 msul_1_19 vdd msul_1_20 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_21 msul_1_20 vdd msul_1_21 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_22 msul_1_21 vdd msul_1_22 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_23 msul_1_22 vdd msul_1_23 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUL_24 msul_1_23 vdd su vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSUL unit
XMSUS su ens vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ cuts the kick in power-down

* empty node a at the start of each kick
* A pull on b or a supply dip leaves a charged while the loop's current is gone,
* and MSUC, reading a, then ended the kick with the loop at a fifth of its
* current, which crept back over more than a millisecond at 1.6 V, 70 C. When k
* rises past an nfet threshold, MSON pulls ko down against the weak MSOP string,
* over about a microsecond, and MSOA empties a through MSOD meanwhile, so every
* kick starts as from power-down, where a is empty. ko comes back only once k is
* under an nfet threshold, where MSOA is off too: an inverter on k with a pfet
* pull-up recharged ko while k was still falling, emptied a at the end of the
* kick, and raised the start-up overshoot to twelve times the final current at
* ff, 2.0 V, 70 C (extracted). Running, k sits at vss and nothing here conducts;
* in power-down MSOP_1 is off and MSOE holds ko at vss.
XMSOP_1 ko enb msop_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ 4 pfet S units in series: a weak pull-up that MSON overcomes; the first is cut in power-down, where k sits at vdd
XMSOP_2 msop_1 vss msop_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSOP unit
XMSOP_3 msop_2 vss msop_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSOP unit
XMSOP_4 msop_3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSOP unit
XMSON ko k kl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ twice MSOA by aspect ratio, so ko comes back only where MSOA is well under its threshold; small, since MSUT lifts k with a few nA and a 0.5/4 um MSON there delayed the kick's end and raised the start-up overshoot
XMSOL_1 kl vdd msol_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ 2 S units in series limit MSON, so ko falls over about a microsecond
XMSOL_2 msol_1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ MSOL unit
XMSOC vss ko vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 $ about 0.55 pF on ko: sets the pulse length with MSOL
XMSOE ko enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ empties ko within the enable stretch, so that a re-enable 10 ns after a disable starts as from a long power-down and MSOA does not hold a down while the kick runs
XMSOA a k ka vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 nf=1 $ empties a (about 3.7 pF) within a microsecond; 1 um long, so it leaks little off a at 70 C and adds little load to k
XMSOD ka ko vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ ends the emptying when ko falls; wide, never the limit

* empty the loop in a supply dip
* A dip of the supply to 0.4 V leaves a, b and g charged while the loop's
* current is gone, and at tt and ss, 1.6 V, 0 C the loop then crept back for
* more than a millisecond, because p - b stays under MSUT's threshold there
* and a's charge reads as current. bh keeps the supply's level from before the dip; once vdd
* falls a short pfet's threshold under it, MBP lifts bd to bh, and MBA, MBB and MBG
* empty a, b and g as a power-down would, so the loop starts again through
* MSUT as from power-down when the supply returns. Running, bh sits 0.2 to
* 0.35 V under vdd, MBP is off and bd is at vss.
XMBH bh bh vdd bh sky130_fd_pr__pfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ diode-connected in its own well on bh: charges bh to 0.2 to 0.35 V under vdd through the well's junction and lets nothing flow back when vdd falls
XMBP bd vdd bh bh sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ minimum length for its lower threshold: about 1 uA at 0.8 V under bh at ss, 0 C (a 1/1 um device gave 2.5 nA and lifted bd by only 0.44 V in a 50 us dip); bh sits 0.2 to 0.35 V under vdd when running, so it stays off; shares bh's well
XMCBH vss bh vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 nf=1 $ about 0.55 pF on bh, so that the gates on bd take little of its charge when MBP turns on
XMBL bd vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ S unit: empties bd within a microsecond of the supply's return and is too weak at 0.4 V to hold it against MBP
XMBA a bd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ empties a (3.7 pF) within a few us of the dip's start; long, as MCLA
XMBB b bd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ as MBA, for b, so that MSUT sees p - b above its threshold when the supply returns
XMBG g bd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ as MBA, for g

* clamp the bias gates in power-down
XMCLP p ens vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long: little leakage onto p when running
XMCLA a enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long, as MCLP
XMCLB b enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long, as MCLP
XMCLG g enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long, as MCLP

* damp the loop
XMCB_1 vss b vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 as=4.06 ad=4.06 ps=28.58 pd=28.58 nf=1 $ about 1.6 pF on b
XMCG vss g vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ about 0.3 pF on g
.ends slato_iref
