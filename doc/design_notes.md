# Design notes

Each entry records a design failure met while building SLATO, its cause and
the fix that went in. Figures come from scratch runs of the blocks with the
kit's models, unless the entry names a bench.

## Mirror bank latched off at its operating point

A DC operating point of the bank with the Schmitt found vbp at -0.09 V and
vpc at 1.04 V, with no current in the input unit. The input unit had a pfet
cascode biased from vpc, and vpc is made by a diode fed from vbp, so a low vbp
raised vpc, which cut the input branch and kept vbp low: a second stable
state. The input unit is now a plain diode. Only the output branches keep
their cascodes, and vpc can no longer starve the branch that defines vbp.

## Schmitt V_L moved with the supply

With the pfet wells on vdd, V_L fell from 0.35 V at 1.6 V to 0.28 V at 2.0 V,
and the frequency moved by -5% to +6% over the supply. The source of the lower
pfet sits near vfbp, so its body bias grew with VDD and raised its threshold.
The wells of the stack and of the feedback pfet are now tied to their sources,
and the top pfet was widened so that the pull-up reaches the ilimp limit at
V_H even at 1.6 V.

## Clock driver leaked 31 nA in power-down

At ff, 2.0 V, 70 C the power-down current was 31 nA, nearly all of it in the
off pfet of the buffer's 0.15 um output stage. The output stage now uses
0.5 um devices, which still give clean edges into four hd inputs, and the
block leaks 66 pA at that corner with a stand-in reference.

## Frequency drifted 28% with a flat reference current

With a temperature-independent 5 nA in place of the reference, the drift
bench gave 9.65 kHz at 0 C and 12.69 kHz at 70 C (28.3%). A quasi-static sweep
of the Schmitt showed V_H falling by 2.4 mV/K while V_L stayed flat, because
vfbn was a plain nfet diode and V_H is vfbn plus one nfet V_GS. vfbn is now
taken one pfet V_SG below vfbp, so the rail's own coefficient cancels against
the one of V_L. ΔV then moves by -8% from 0 to 70 C in the quasi-static sweep,
and the loop delay, which shortens with temperature, takes up the rest: the
same bench gave 0.32% drift at constant current.

## DC sweep of the Schmitt jumped between branches

A DC sweep of the Schmitt at 1.8 V showed no hysteresis at all: the output
fell at 0.48 V going up and rose at the same point going down, and a coarser
step gave outputs between the rails. The transient oscillator trips at
0.39 V and 0.96 V, which matches a hand analysis of the two stacks. With
nanoampere branch currents the DC solver left the branch it was following.
The Schmitt bench (`make schmitt`) therefore sweeps the input in a transient
at 1 V/ms, slow against the Schmitt's microsecond regeneration, and takes V_H
and V_L where the output crosses half the supply.
