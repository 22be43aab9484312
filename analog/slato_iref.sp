* SLATO current reference

.subckt slato_iref vdd vss en enb iout

* make enb from en
XMINVP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long and narrow: little crowbar on en edges
XMINVN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long and narrow: little leakage

* mirror the Wilson current
XMQ10_1 a a q10s1 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ diode, 4 units in series, 36 um2; the unit length sets the temperature tilt
XMQ10_2 q10s1 a q10s2 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_3 q10s2 a q10s3 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ10_4 q10s3 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q10 unit
XMQ11_1 vdd b q11s1 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ output device, Q10's units
XMQ11_2 q11s1 b q11s2 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q11 unit
XMQ11_3 q11s2 b q11s3 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q11 unit
XMQ11_4 q11s3 b a vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q11 unit
XMQ2_1 g a q2s1 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ input device, Q10's units: sinks Q3's current
XMQ2_2 q2s1 a q2s2 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_3 q2s2 a q2s3 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit
XMQ2_4 q2s3 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ Q2 unit

* set V_BIAS with the diode Q3
XMQ3_1 b b q3s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ diode in moderate inversion, 120 um2; w=0.5 as the ss nfet model fails at w=0.42 near zero V_DS
XMQ3_2 q3s1 b q3s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_3 q3s2 b q3s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_4 q3s3 b q3s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_5 q3s4 b q3s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_6 q3s5 b q3s6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_7 q3s6 b q3s7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_8 q3s7 b q3s8 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_9 q3s8 b q3s9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_10 q3s9 b q3s10 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_11 q3s10 b q3s11 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit
XMQ3_12 q3s11 b g vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ Q3 unit

* drive the current-source stage
XMQ9_1 c9 g vss vss sky130_fd_pr__nfet_01v8 w=11.01 l=4 as=3.193 ad=3.193 ps=22.6 pd=22.6 nf=1 $ 2 units, 88 um2; the width sets I_ref
XMQ9_2 c9 g vss vss sky130_fd_pr__nfet_01v8 w=11.01 l=4 as=3.193 ad=3.193 ps=22.6 pd=22.6 nf=1 $ Q9 unit
XMQ9C p b c9 vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ narrow cascode: holds Q9's drain near 0.45 V at any supply

* copy the Wilson current into iout
XMQ10OA_1 o a q10oa1 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ two stacks of Q10's units: twice the Wilson current
XMQ10OA_2 q10oa1 a q10oa2 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ copy unit
XMQ10OA_3 q10oa2 a q10oa3 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ copy unit
XMQ10OA_4 q10oa3 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ copy unit
XMQ10OB_1 o a q10ob1 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ copy unit
XMQ10OB_2 q10ob1 a q10ob2 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ copy unit
XMQ10OB_3 q10ob2 a q10ob3 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ copy unit
XMQ10OB_4 q10ob3 a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ copy unit
XMQ11OA_1 iout b q11oa1 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode from Q11's units: o sits at a's voltage
XMQ11OA_2 q11oa1 b q11oa2 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode unit
XMQ11OA_3 q11oa2 b q11oa3 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode unit
XMQ11OA_4 q11oa3 b o vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode unit
XMQ11OB_1 iout b q11ob1 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode unit
XMQ11OB_2 q11ob1 b q11ob2 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode unit
XMQ11OB_3 q11ob2 b q11ob3 vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode unit
XMQ11OB_4 q11ob3 b o vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ cascode unit

* return Q9's current to b
XMP1 p p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ Q9's load; 32 um2 for the mirror ratio, long for output resistance
XMP2 b p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 nf=1 $ same as MP1: feeds Q3 and Q2

* kick the loop after enable
* k is high after power-down or a supply ramp, so MSUI pulls p down until the Wilson
* current sensed by MSUC outweighs MSUP's share of the kick
XMSUI p k sul vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ small gate keeps k light
XMSUL_1 sul vdd sull1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limits the kick to a few hundred nA
XMSUL_2 sull1 vdd sull2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limiter unit
XMSUL_3 sull2 vdd sull3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limiter unit
XMSUL_4 sull3 vdd sull4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limiter unit
XMSUL_5 sull4 vdd sull5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limiter unit
XMSUL_6 sull5 vdd sull6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limiter unit
XMSUL_7 sull6 vdd sull7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limiter unit
XMSUL_8 sull7 vdd su vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ limiter unit
XMSUS su en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ cuts the kick in power-down
XMSUC_1 k a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ 4 Q10 units in parallel: 16 times the Wilson current
XMSUC_2 k a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ sense unit
XMSUC_3 k a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ sense unit
XMSUC_4 k a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ sense unit
XMSUP_1 k p sup1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ small copy of MP1: holds k high during the kick, about 0.3 nA once running
XMSUP_2 sup1 p sup2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ pull-up unit
XMSUP_3 sup2 p sup3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ pull-up unit
XMSUP_4 sup3 p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58 nf=1 $ pull-up unit
XMSUK vdd k vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 nf=1 $ about 35 fF from k to vdd, so k rises with a supply ramp
XMSUR k en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ sets k high in power-down

* clamp the bias gates in power-down
XMCLP p en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long: little leakage onto p when running
XMCLA a enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long, as MCLP
XMCLB b enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long, as MCLP
XMCLG g enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 as=0.145 ad=0.145 ps=1.58 pd=1.58 nf=1 $ long, as MCLP

* damp the loop
* The Wilson path and the Q3 path into g cancel at low frequency and part near 7 kHz,
* where the loop gain peaks close to one; these gate capacitors damp that peak.
XMCB vss b vss vss sky130_fd_pr__nfet_01v8 w=14 l=14 as=4.06 ad=4.06 ps=28.58 pd=28.58 nf=1 $ about 1.7 pF on b
XMCG vss g vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.58 pd=12.58 nf=1 $ about 0.3 pF on g
.ends slato_iref
