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

## Schmitt window at the supply ends (make schmitt)

`make schmitt` runs `signoff sim signoff/slato.toml schmitt --corner tt`, a
quasi-static sweep of slato_schmitt with its real bias chain (slato_iref and
slato_bank) and its real load (slato_ramp, loop opened at the ramp node). At
tt, 27 C it gave:

| Supply | V_H (V) | V_L (V) | ΔV (V) | ΔV against 1.8 V |
|---|---|---|---|---|
| 1.6 V | 0.903 | 0.507 | 0.396 | -10.0% |
| 1.8 V | 0.947 | 0.507 | 0.440 | |
| 2.0 V | 0.954 | 0.507 | 0.447 | +1.7% |

V_L no longer moves with the supply, but V_H still falls by 44 mV at 1.6 V,
against the plan's supply term of ±3%. While the input rises towards V_H
the Schmitt draws the bottom limit current from vfbn, and at 1.6 V the vfbp
rail that feeds vfbn loses about 60 mV, because its three pfet units then
leave too little current for its diode stack. This is not fixed in the first
cut. The frequency rows hold at every corner (f_corners ranges from 6.8 to
15.8 kHz), so the fix (a stiffer vfbp rail, at the cost of a few nA) is left
for the corner tuning.

## Reference latched and rang during its design

These failures were met while the reference was sized in scratch block runs
(tt unless stated).

- A pfet translinear loop did not fit under 1.6 V, because pfet_01v8 needs
  0.76 to 0.85 V of V_SG at a few nA. The loop was moved to nfets.
- With Q11's drain on Q9's load diode the loop latched in a high state, since
  a low p node starved Q11. Q11's drain now goes to vdd.
- The kit's ss nfet model returned NaN at w = 0.42 um near zero V_DS. Every
  nfet of the reference is now at least 0.5 um wide. The bank met the same
  model bin failing its parameter check at 0.42 x 20 um, and its long diode
  is now two 8 um devices in series.
- Taking iout straight from the Wilson output latched at ss, 1.6 V, 0 C: the
  load diode pushed Q11 into triode and the loop lost its restoring path. A
  cascoded copy at twice the Wilson current now drives iout.
- An early version with Q2 feeding b and a 24-unit Q3 undershot after the
  kick and crept for hundreds of microseconds. Q2 now sinks Q3's current
  directly, and Q3 has 12 units.
- The loop gain peaked at 0.996 near 7 kHz, because the Q3 path and the
  Wilson path into g cancel at low frequency but part there, so start-up
  ended in ringing or collapse. MCB and MCG (gate capacitors on b and g) bring
  the peak down to 0.42.
- An unlimited start-up kick flooded b, and a kick that turned off on a
  charged capacitor turned off too slowly. The kick now runs through the
  MSUL limiter and stops when the sensed Wilson current (MSUC) outweighs a
  share of the kick (MSUP).
- Trapezoidal integration put about ±0.5 nA of ringing on the load current
  and made the start-up time wrong. The iref bench integrates with Gear.
- MSUP at 0.5/10 um drew 2 nA instead of about 0.3 nA because of its model
  bin. It is now four 1/20 um pfets in series.

## Qualifier and benches

- A second Icarus d_cosim instance in one ngspice run stopped with "This VVP
  simulation has already run and can not be reused", because libvvp keeps
  global state. The wake bench's disable trigger is therefore built from
  XSPICE digital parts (six d_dff clocked by clk after clk_ok, then a
  d_buffer with a 10 us delay).
- adc_bridge reports x between its thresholds, and d_cosim hands that to the
  Verilog as x, so a 0-x-1 swing counted as two rising edges and clk_ok came
  on the third clock edge. The cosim wrapper holds each input's last known
  level.
- The levels that d_cosim writes at time zero were lost, because no Verilog
  process had started, so in the ramp bench the flops were never reset and
  clk_ok went x. The wrapper's input latch is an always_latch, which also
  runs once at time zero.
- Clearing the gate flop from osc_en made Yosys report a loop through the
  flop's own reset pin. The gate is cleared by rst_n alone, which does not
  change the behaviour because the gate is already low whenever osc_en is.
- With en falling at 0.6 ms the pd bench saw only two clk edges before the
  disable at 6 kHz, and measure.py needs three. en now falls at 0.8 ms and
  the record runs to 2.4 ms.

## Wake bench with re-enables

- The first version of the re-enable sequence timed its disable and its
  gaps with Verilog delays inside the d_cosim instance. ngspice stopped
  reporting figures with "Error: time reversal (0.001998718->0.001998703112)
  in Icarus Shim VPI", because Icarus had already run to a time step that
  ngspice then rejected, and libvvp cannot step back. Feeding the delayed
  bits from XSPICE d_buffer models straight into d_cosim gave the same error
  20 ns back. The Verilog now holds no delays. The bench's d_buffer models
  time the disable and the three gaps, and their outputs return through
  dac_bridge and adc_bridge models as analog nodes, as clk does. The run then
  shows only the shim's one-nanosecond "XSPICE time is behind vtime" notes.
- osc_en leaves x at time zero, and the sequence took that fall for a
  disable, so it re-enabled 10 ns after t = 0 and skipped the 1 us gap. The
  sequence now reacts to osc_en only after its own start.

## First cut against the new benches

These runs used the first cut's circuits with the new benches
(`signoff sim`, tt, schematic):

| Bench | Result |
|---|---|
| supply | 11.96, 10.31 and 9.49 kHz at 1.6, 1.8 and 2.0 V: span 24.0% |
| brownout | after the 50 us dip to 0.4 V, clk gave one edge in 1.35 ms and no settled period: the reference stayed nearly dead |
| ramp | a 4 us high pulse on clk at 0.726 ms, with VDD at 1.31 V and after the reset's release; the qualifier counted it, so clk_ok rose after three whole periods (runts 4) |
| wake | four enables, the re-enables 10 ns, 1 us and 100 us after osc_en fell: wake 0.33 to 0.42 ms, no early edge and no runt |
