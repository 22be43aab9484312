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
