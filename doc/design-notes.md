# Design notes

These notes keep each design failure met so far with its cause and fix, each attempt at a
missed limit, and the figures that the specification asks to be recorded. Runs named
`.ci/run` are the CI script on a clean clone, which runs `signoff run` on every configuration;
runs named `signoff run` are that command run by hand, `signoff sim` single benches and
`make sweep-trim` the trim sweep. Scratch evaluations, made outside the project with throwaway
scripts, are named as such and were not kept. All figures are schematic unless a row says
extracted.

## Map cell, holds and bias

Each hold samples y on two 10 um MIM units (208 fF each at typical) and, when it drives x, stacks
them on the vshift tap, so the next x is about 2y + vshift less the charge that the stack shares
with x. In the map cell M2 (nfet_01v8_lvt 2/0.35) pulls y down through 20 kohm of res_high_po
and an lvt limiter that carries ten times M3's current, M1 (2/0.35, body on its source) follows
x onto y past the vertex, and the load is a 200 kohm pull-up beside M3 (pfet_01v8_lvt 4/0.35,
gate vc). The limiter's gate comes from a quarter-size copy of M3 into a diode, so its current
tracks M3. The ladder is a string of 21 units of 25 kohm from VDDA down to an lvt diode. The trim
tree picks one of taps 5 to 20 for the replica (a quarter of M2 with four times its resistor,
loaded by a diode a quarter of M3), which sets vc so that M3 carries what M2 carries at that tap.
One divider from the diode gives vshift at 0.30 (0.10 to 0.13 V), vstart at 0.65 and vref at
0.85 of the diode voltage. Both holds track vstart while the logic's `preset` is high during
SETTLE, so a wake from 0 V starts near the fixed point rather than in the trap at the top of x.

### The loop gain is 1.5, not 2

The one-step transient of the mapdc bench gives, at the four tt points, a least-squares loop
map of x' = 1.51 y + 0.16 x + 0.10 V (`signoff sim mapdc --corner tt`, fitted to its 17
one-step points). The x node carries about 15 fF of gates, select junctions and wiring against
the stack's 50 fF, so a is 0.16 rather than the 0.14 planned, and the middle node of the stack
(u1's top, u2's bottom plate and four switch junctions) takes the stack's own gain to about 1.8
to 1.9. Hand runs of the one-step transient with tight tolerances gave a stack gain of 1.94 and
a = 0.23 with M2 at 4/0.35, and 1.91 and 0.19 with M2 at 2/0.35. With M2 at 4/0.35 the bench's
fit was 1.45 y + 0.19 x, so M2 was halved. The map rows therefore see a rising branch of 1.1 to
1.3 and a cliff of -2.4 to -3.5 on the loop map, where the plan's trial curves assumed 1.6 and
-5.

### The curve sweep took 4 minutes a point

The first version of the mapdc deck held a second copy of the core for the one-step transient,
with its preset level from a behavioural source of time. Under signoff's ngspice settings
(`ngbehavior=hsa`) every point of the DC sweep then needed gmin stepping, and a point took 3.5
minutes of DC sweep where a hand run without those settings took 30 s. Removing the second core
alone made no difference; replacing the behavioural source did. The deck now has one core,
whose x is swept through a switch that opens 1 ns into the transient, and a PWL preset level. A
point takes about a minute.

### vref fell behind the orbit at 70 C

With vref at 0.75 of the middle tap of the string, the loop map's best slicing level (mapfit's
`vref_best_v`) sat 6 to 13 mV above vref at 0 C and 13 to 25 mV below it at 70 C at tt, and the
bits at 70 C and 0.65 V came out one in three (`make sweep-trim`, code 11). The best levels are
0.875 to 0.916 of the diode voltage at all four points against 0.70 to 0.78 of the middle tap,
so vref now comes from the diode's divider, and the middle tap's divider is gone. The divider
first put vref at 0.90; with the core drawn it sits at 0.85, where the loop map's bits are
balanced at 0 and 70 C (`circuits/vc_ladder.sp`).

### The drawn core loses a sixth of the loop gain

On the extracted core the same fit gives x' = 1.23 to 1.28 y + 0.15 to 0.18 x at the four tt
points (`make sweep-trim`, code 11), against 1.51 y + 0.16 x on the schematic. The extraction
puts 13 fF of wiring on x, about 7 fF of it the run between the two holds' select gates, and
16 to 17 fF on each of the stack's middle nodes (u1's top plate and u2's bottom plate with their
straps and switch junctions), where the schematic carried 2 to 4 fF. The middle node's
capacitance divides the stack's gain, so the loop's gain on y falls to about 1.25, the rising
branch of the loop map to about 1.0, and the map rows that the schematic met at 0.65 V are lost
with it. The layout's next revision must move both select gates under the array's centre and
shorten the straps of the middle node; the extracted loads are in the layout's extraction under
`build/`.

### Where the loop gain goes

A hand run of the one-step transient on the extracted core at tt, 0 C, 0.55 V (the netlist of
the last `.ci/run`, a scratch deck that prints the hold's nodes) shows the loss directly: hold B
stacks y = 0.549 V onto the x of 0.091 V that hold A left, the ideal 2y + vshift is 1.217 V,
and x settles at 0.843 V. The x node keeps a third of its old value (a = 0.33 at the top of the
range), so x carries about 25 fF against the stack's 51 fF: 12.6 fF of extracted wiring, the
select gates' junctions, and the gates of M1 and M2, about 6 fF each once x inverts them. The
fit over all 17 points, 1.25 y + 0.16 x, blurs this because the gate load rises with x. The
charge that x takes passes through both units in series, and each gave up 0.18 to 0.20 V to it.

A scratch evaluation then asked what loop gain the present cell needs. On the 12 extracted DC
curves y(x) of the last `.ci/run`, the loop map x' = G y(x) + a x + c was iterated with each
point's hold noise, its offset c scanned in 10 mV steps over +-0.2 V and vref placed where the
entropy figure peaks within the ones-fraction limits, counting only orbits with a Lyapunov
exponent of at least 0.4 bit (a stable cycle dithered by the noise otherwise reads as entropy):

| G | points with an offset giving at least 0.5 bit | best entropy (bit) | width of that band |
|---|---|---|---|
| fitted, 1.17 to 1.33 | 0 of 12 | 0.45 | none |
| 1.5 | 5 of 12 | 0.55 to 0.83 | 20 to 140 mV |
| 1.75 | 12 of 12 | 0.75 to 0.96 | 100 to 200 mV |
| 2.0 | 12 of 12 | 0.91 to 0.96 | 30 to 180 mV |

A second pass with a at 0.08, as a lighter x would give, and the offset in 20 mV steps from
-0.3 to 0.2 V: at G = 1.75 the offsets that give 0.5 bit with an exponent of at least 0.4 bit lie
within 0.0 to 0.2 V at every point, and all 12 points share those at 0.06 to 0.12 V, near the
plan's vshift; at G = 2.2 and 2.5 they thin out to 1 to 11 offsets a point and move below zero,
as the orbit reaches the trap at the top. So the cell's curve is good enough once the loop gain
reaches about 1.75, and more is not better: the vertex, rounded
over a fixed 75 mV or so of x, takes a smaller share of a wider orbit, and the follower's 0.65
to 0.78 becomes a rising branch of 1.2 to 1.5.

### The redrawn core

The second layout keeps the 2 x 2 common-centroid array and its ring of dummies but is built
around x and the stack's middle nodes. The units are 11 um squares (about 240 fF, 217 fF at cap
low). Every switch of both holds sits in one row under the upper half of the array, next to its
centre: the two select gates straddle the centre line in one n-well, each hold's stacking and
reset switches come next, then the track and preset switches of its lower unit, and the switches
on its upper unit's nodes are mirrored into the other half of the row. The top plates come down
through pads in the horizontal gap between the hold units, which is wide enough that the m3 of a
pad stays 1.34 um from every capm, and each bottom plate is taken down beside its contact strip,
the one place where a via2 clears the capm. x rises from the select gates to m4 on the centre
line and runs alone down the vertical gap to M1 and M2, which sit in a row of their own just below
the array. The two units of a hold are diagonal, so the holds' straps from u1's top plate to the
stacking switch cross at the centre, on m2 at either side of the pads. The drivers of each hold
are drawn from a list of gates beside it, and the gates that cross between the holds (the select
interlock and the latch's sampling drive) beside hold a.

`make layout` extracts the core with Magic at the typical and the low wiring capacitance. A plate
node's load leaves out its own unit's other plate, whose capacitance only adds to the unit, and
for the middle nodes the node across the stacking switch. Hold b's figures are within 0.4 fF of
hold a's. At revision e81b643:

| node | typical total (fF) | typical load (fF) | low total (fF) | low load (fF) |
|---|---|---|---|---|
| x | 6.27 | 6.27 | 4.92 | 4.92 |
| y | 49.89 | 49.89 | 40.40 | 40.40 |
| top1 (u1's top plate) | 16.14 | 4.11 | 11.60 | 3.31 |
| bottom2 (u2's bottom plate) | 18.29 | 6.49 | 13.41 | 5.28 |
| top2 (u2's top plate) | 15.49 | 3.09 | 11.01 | 2.48 |

The devices come on top of the wiring. A hand AC run of ngspice on the first version of this
layout (10 um units, M1 and M2 at 2/0.35 and the select pfet at 0.84 um; a scratch deck with the
MIM units taken out, ff models at 70 C) gave 1.7 fF of select-gate junctions on x, 4.0 fF of
switch junctions and channels on the top plate joined to x, 4.9 to 7.2 fF of M1 and M2 gates,
2.5 fF on top1 and 0.7 fF on bottom2. M1 and M2 are now 0.84/0.35 and the select pfet 0.42 um,
which takes out a little over half of the gates and a quarter of the junctions; the device part
was not measured again by hand. With the low wiring, bottom2 meets the 6 fF of the review's R35
and top1 comes to about 5.8 fF with its devices, while x with its top plate is still about 11 to
12 fF by that estimate against R35's 10 fF. The loop's gain and x's share are what that target
was for, and they are measured directly: on the extracted core the one-step fit of `mapdc` gives
a loop gain on y of 1.77 to 1.84 and an x share of 0.040 to 0.058 at the 12 points of the map rows
(section Recorded figures), against 1.23 to 1.28 and 0.15 to 0.18 on the first drawn core.

The steps that took the loop gain there, on the schematic with the layout's wire loads (4 fF on
x, 10 fF on y, 1.5 fF on each middle node) at tt unless stated (`signoff sim` of the mapdc bench
with the core's schematic), with the whole-clock track in place:

| step | loop gain | x share |
|---|---|---|
| first cut's sizes, whole-clock track | 1.51 to 1.53 | 0.16 to 0.17 |
| 10 um units | 1.72 to 1.74 | 0.091 to 0.099 |
| M1 and M2 at 1/0.35 | 1.77 to 1.79 (ff_hot 1.75 to 1.77) | |
| M1 and M2 at 0.84/0.35, select pfet at 0.42 um | 1.79 to 1.81 (ff_hot 1.77 to 1.79) | |
| 11 um units | 1.82 to 1.88 at every corner | 0.052 to 0.068 |

M1 at 0.42 um took the follower's slope on the curve from 1.17 to 1.03 and the loop map's rising
branch below one, so 0.84 um is the floor. A first layout with 10 um units and the earlier M1,
M2 and select sizes gave 1.66 to 1.74 on its extraction (`signoff run signoff/chaos_core.toml`
at revision b9f8905, a scratch fit of each point's one-step points).

### The role change's interlocks

Each hold's drivers close a switch only once the switches that conflict with it are seen open at
their gates, and open it as soon as its request falls, so the logic changes every request on one
falling edge. A switch is seen open by `hold_seen`, three narrow pfets in series against three
nfets in parallel (drawn as a nor3 with its inputs tied), whose output rises only once its input
is near the nfet threshold and then rises slowly. The `roles` bench measures the least time from
one switch of a conflicting pair passing 0.3 V from the rail that turns it on to the other passing
it the other way.

Two failures were met on the schematic (`signoff sim ... roles --schematic`, tt):

1. The latch's sampling switch closed again within the first role change. Its drive asked for
   both holds' track switches open, and the new destination's track switch closed a nanosecond
   after the edge, so the sampling switch reconnected, the new source's select waited for it to
   open, and x floated for the whole clock. The sampling drive now keeps itself open until
   `lclk` falls (a nand that holds `sample` low once it is low).
2. With plain inverters as the detectors the break-before-make of the bottom plates left 27 ps at
   tt between the vss switch falling below 0.3 V and the stacking switch rising above it, and
   the sampling switch 86 ps. A detector with a long pfet (0.42/1) gave 0.36 ns at tt and
   0.17 ns at ff_hot; one with a wide nfet against a narrow pfet, all at L = 0.15, only 47 ps at
   ff_hot, because it is fast; the tied nor3 with the nors' pfets at 0.84 um gives 0.21 ns at
   tt, 0.43 ns at ss_cold and 0.11 ns at ff_hot on the schematic. Two more inverters in each
   break-before-make feedback added only 34 ps at ff_hot and were left out. On the extracted core
   the wiring slows every gate, and the reference run (section Recorded figures) gives least gaps
of 1.40 ns at tt, 2.62 ns at ss_cold and 0.86 ns at ff_hot, with the old source tracking again
8.2, 14.3 and 5.5 ns after the edge.

### The ladder's taps after wake

Asleep the ladder's taps float up to VDDA, and with 1 to 2 pF on each tap vshift was still 88 mV
high at the first role change, about 2 us after wake, at ss_cold (a scratch deck of the ladder
alone after 20 us asleep). A lower divider impedance alone did not bring it down, because the
large tap capacitors discharged into the diode node and held it up. The taps now carry about
0.25 pF each (11 um MIM squares) and the vshift and vstart divider is 2 Mohm, and in the same
scratch deck vshift is 0.39 mV and vstart 0.42 mV from their final values 2 us after wake, vref
1.06 mV and vc within 0.01 mV. The cost is a dip of up to 40 mV on vshift at each lift, which
the divider restores within about 0.1 us while the stack still drives x, and the ladder's
current: 1.03 uA (0.62 uW) at tt against the 0.2 uW that the plan allots it. The whole bench
prints vshift just ahead of the first role change less its value ahead of a falling edge at the
end of the run (`vshift_error_mv`). vref now comes from a divider of VDDA at 0.6, where the loop
map's best slicing level sits at every point, since 0.85 of the diode fell 40 to 60 mV below it
at 70 C.

### Settling at ss_cold

With the 250 ns track of the first cut, y settled to within 15 to 21 mV of its DC value at
ss_cold 0 C 0.55 V on the extracted core (`make sweep-trim`, codes 13 to 15), the largest error on
the steps that start from the top of the range, where M2 is off and the pull-up alone charges the
tracking hold. The whole-clock track gives the 240 fF units about 490 ns, and with the limiter's
bias from three repeated copies (attempt 10 below) y settles within 2.1 to 3.5 mV at ss_cold on
the extracted core.

## Missed limits and rows

The attempts below up to the ninth were made on the first drawn core and its 250 ns track, and
the section The map on the redrawn core takes them up on the present one. On the first drawn
core's extraction the map gave at most 0.35 bit at the corners' own points and at most 0.50
bit anywhere, where the 0.50 comes from a cycle of period 3 that the noise dithers (table below).
Two causes add. First the vertex: past it M1 carries (y - y_floor) / RL, so its gate-source drop
grows by nUt for each nUt of y, and the follower only reaches 0.75 about 100 mV above the floor.
At 0.55 V the orbit spans about 0.35 V of y, and the rounded vertex and the shoulder of the flat
top take a third of it. Second the loop gain: 1.5 on the schematic and 1.25 on the extracted core
(above), so the rising branch of the loop map is barely expanding, and at 70 C, where nUt is a
quarter larger, it does not expand at all. The bits then mostly alternate (lag-1 of -0.5 to
-1.0), or fall into a cycle of period 3 at 0.65 V, whose bits read 0.50 in the entropy figure
because the noise makes the cycle's transitions look random to the Markov estimate; the noise-free
cycle search finds it, so `map_no_short_period` rejects it. The attempts:

1. The cell as first retuned for the stacked hold (M2 4/0.35, 20 kohm, limiter at ten times M3,
   250 kohm pull-up, M1 2/0.35), on the schematic: entropy 0.42 to 0.59 at the four tt points,
   periods of 3 and 7 at three of them, settling within 2 mV (`signoff sim mapdc --corner tt`).
2. M2 halved to 2/0.35 to lighten x: the loop gain rose from 1.45 to 1.51; entropy 0.39 to 0.60,
   period 3 at two points (`signoff sim mapdc --corner tt`, schematic).
3. Units of 10 um (about 200 fF) with a 120 or 150 kohm pull-up and 10 kohm of degeneration, to
   cut a and keep settling: settling rose to 5.6 to 6.1 mV at 0.55 V, the orbit current to 10 to
   11 uA at 0.65 V, and entropy fell to 0.04 to 0.60 (hand runs of the mapdc deck at tt).
4. vshift at 0.25 and 0.35 of the diode instead of 0.30: the period-3 cycle at 70 C stayed at
   both, with the bits at exactly one in three (hand runs of the mapdc deck at tt, code 11).
5. A scratch evaluation of the real ladder's DC curves on the measured loop map, over the vshift
   share, the vref share and the code: no single bias reached 0.5 bit at more than 8 of the 12
   points, and none at ff 70 C 0.55 V.
6. The trim sweep on the schematic and then on the extracted core, with vref moved to follow the
   orbit: on the schematic every code left at least one point with a short cycle at every corner,
   and on the extracted core no code meets every map row at any point (`doc/trim-sweep.md`).
7. The x node lightened on the extracted netlist, by hand (scratch edits of the last `.ci/run`'s
   netlist, mapdc deck at tt, 0 C and 70 C, 0.55 V): M2 at 0.5/0.35, the wiring on x cut from 12.6
   to about 6 fF and the units at 8.5 um (about 150 fF) raised the loop gain from 1.25 to 1.57 with
   a = 0.06. Over codes 9 to 13 the entropy was 0.42 to 0.54 bit with Lyapunov exponents of -0.89 to
   0.49 bit, a period-3 cycle at 0 C at codes 10, 12 and 13, and ones fractions of 0.56 to 0.69.
   M1 at 0.5/0.35 as well moved it into moderate inversion and took the rising branch to 0.7 at
   70 C; a 150 kohm pull-up gained nothing. Not adopted: the gain stays short of the 1.75 that the
   evaluation above asks for, and the core would be drawn again for a figure that still misses.
8. Units of 10 um (about 200 fF) on the same lighter x, with a 130 kohm pull-up to settle the
   larger tracking hold (the same scratch edits, tt 0 C and 70 C 0.55 V at code 11, ss_cold 0 C
   0.55 V at code 14): the loop gain reached 1.67 to 1.72, but the lower pull-up cut the cliff of
   the loop map to -1.8 to -2.0, the rising branch stayed at 1.1 to 1.3, the entropy was 0.01 to
   0.41 bit with cycles of period 2 to 6, and y still missed its DC value by 11.1 mV at ss_cold.
   The stack's gain, the cliff (M2's transconductance times the load's resistance) and the
   settling (the load's conductance against twice the unit) pull against each other at this
   current. With the 200 kohm pull-up kept, the cliff came back to -2.2 to -2.7 and the rising
   branch to 1.2 to 1.4 at a loop gain of 1.67 to 1.71, but the entropy was 0.38 to 0.54 bit with
   cycles of period 3 and 5 at tt, and y missed its DC value by 6.5 mV at tt 0 C and 17.0 mV at
   ss_cold. Not adopted.

9. A mirror pull-up in place of the follower, as a scratch DC look on the schematic at tt,
   27 C, 0.60 V, code 11 (an nfet input with its own degeneration, and a pfet_01v8_lvt mirror
   into y), so that the rising slope would be a transconductance times the load, as the cliff's
   is. With an lvt input the mirror turns on with M2 and cancels the cliff (y falls only 64 to
   170 mV over the sweep). With an nfet_01v8 input (2/0.35, 20 kohm) it turns on about 0.2 V
   later but, against the limiter at ten times M3, only holds y near 0.43 V for 0.1 V of x
   before M2 takes it down to 0.26 V; with the limiter at one to four times M3 the cliff falls
   only 30 to 150 mV. The cliff's depth is the load times the limiter's current less M3's, so a
   rising branch as deep needs a branch current comparable to the limiter's, on top of the
   2.6 uW that the cell draws against the 3 uW budget. Not pursued.

A loop gain of one, the plan's fallback, would take the rising branch below one and is worse. Two
stacked units whose top meets M1's and M2's gates reach about 1.6 at the present unit size
(attempt 7), and larger units give the gain back in the cliff and the settling (attempt 8). The next
step must take the settling off the load that sets the cliff, so that a load of 200 kohm or more
keeps the cliff while units near 200 fF and a lighter x give a loop gain of about 1.75: for
instance a tracking hold that is first reset near the expected y through a low-impedance switch,
or a rising branch made by a gain stage rather than a follower, whose vertex would also be sharper
than a follower whose current starts from zero there. Three stacked units would overshoot (above).

On the first drawn core, the rows missed, with their best figures at the chosen codes, were:
`map_range` (-24.5 mV at ff_hot 70 C 0.55 V; missed at 5 of the 12 points), `map_no_short_period`
(cycles of period 3 at 0.65 V and 0 C on every corner and of period 8 at ff_hot 70 C 0.55 V),
`map_entropy` (0.01 to 0.50 bit) and `map_settle` (18.4 mV at ss_cold 0 C 0.55 V, met at the other
11 points). The whole circuit on that core (`make signoff` by hand, the same run as CI)
reached ready at 35.75 us at tt and ss_cold and met every row at tt, with ones
fractions of 0.375 and 0.398, but its bits mostly alternate (first bits from 0 V:
0100101010100101001010101001010101001010000101000001010010101010). At ss_cold the seed from 0 V
raised fail after ready, at ff_hot the seed from hold A at 0.45 V never reached ready, and over
mismatch samples 3 and 5 did the same.

### The map on the redrawn core

With the whole-clock track, 11 um units and the lighter x, the loop's gain on y is 1.77 to 1.84
with x's share at 0.040 to 0.058 on the extracted core at all 12 points (section The redrawn
core), and y settles within 5 mV at every point. The scan of the plan's Map shape section found
one lift that gives 0.5 bit at all 12 points of the first core's DC curves at such a gain, but
the present cell's curves, with the limiter, the replica and the taps changed, do not share one:
in the reference run (the `.ci/run` of revision a509eae on a clean clone with an empty HOME)
the map meets its slope, fixed-point and settling rows at all 12 points, but mapfit finds cycles
of period 1 to 5 within the chaos margin at 9 of them, the entropy is under 0.5 bit at ss_cold
0 C 0.55 V (0), ss_cold 70 C 0.55 V (0.49) and ff_hot 70 C 0.65 V (0.38), and at ss_cold 0 C
0.55 V, the corner's own point, the map has a stable fixed point near vref (range margin
-1.0 mV, every decision 0), so the whole circuit never reaches ready there. Over mismatch at tt
two of the eight samples (1 and 5) lock into a cycle of period 4 and never reach ready from 0 V.
The bits are no longer mostly alternating: at tt the loop map gives 0.58 to 0.99 bit, and the
model's 10^6 bits give 0.78 bit in the most-common-value and 0.76 in the Markov estimate with a
lag-1 autocorrelation of -0.20, against 0.79, 0.23 and -0.73 on the first drawn core. Closing the
map rows at every point and sample is the next work.

The attempts on the new core, on the schematic with the layout's wire loads unless stated
(`signoff sim` of the mapdc bench with the core's schematic, a scratch configuration; codes as
given):

10. The first cut's cell on the new holds (limiter at ten times M3, vshift at 0.30 and vref at
    0.85 of the diode): at ss_cold 0 C 0.55 V y missed its DC value by 15.3 mV, because each step
    of x kicked the limiter's gate through its overlap and a quarter-size bias copy took about
    250 ns to bring it back. A 1 pF capacitor on the bias left 9.6 mV; three repeated 1 um
    copies at three quarters of M3 leave 2.5 mV with the curve's shape kept, while a wider or
    narrower diode moved the cliff (slopes of 0.77 to 1.70).
11. vref from a divider of VDDA at 0.6, vshift at 0.375 of the diode, codes 12, 13 and 8, the
    limiter at ten times M3: at least 0.5 bit at 11 of the 12 points, but the orbit drew 6 uA at
    tt, 3.6 uW with the ladder's 0.62 uW on top, against the 4 uW limit.
12. The limiter at five times M3: 2.4 uW at tt, but the cliff at 0 C 0.55 V ended before the
    vertex (slopes of 0.63 to 2.15).
13. The limiter at seven times M3 and codes 15, 13 and 8: 2.8 uW of orbit power at tt, 3 of the
    12 points meet every map row on the schematic, most misses being cycles of period 3 to 8
    that mapfit finds within the chaos margin. On the extracted core (`make test` of revision
    0cdbc1c) the cliff at ss_cold 0 C 0.55 V fell to a slope of 1.05, under the 1.5 of the map
    slope rows. At eight and a half times M3 it came back to 1.50 (`signoff sim ... mapdc
    --corner ss_cold`, extracted), at nine times to 1.66, which is the limiter drawn now; the
    whole circuit then draws 3.33 uW at tt (`signoff sim ... whole --corner tt`, extracted).
14. A 1 mV scan of the lift on the schematic's final loop maps (scratch scripts): at ff_hot 70 C
    0.55 V and ss_cold 0 C 0.55 V no lift within 100 mV meets every map row, and at tt the point
    at 0 C 0.65 V needs the lift 26 to 42 mV higher while 70 C 0.65 V needs it at least 11 mV
    lower. One lift and one code a corner cannot meet every point of the present cell; a lift
    that rises with VDDA at 0 C but not at 70 C would be needed.

The hold noise that `.noise` gives with the tracking hold on y is 0.57 to 1.41 mV on x in the reference run, against the
0.3 to 0.5 mV that the plan expects: kT/C of the 500 fF on y is about 0.09 mV, so the rest is the
cell's own low-frequency noise, which the run integrates from 1 kHz.

### Crossings

`make crossings` ran all 32 runs on the drawn core and the present ladder (`doc/crossings.md`).
The latch's offset and the sleep current hold at every crossing (at most 2.4 mV and 11.1 nA).
The map's entropy is missed at all eight (0.01 to 0.33 bit), as at the corners. The worst
crossing is the slow process with low res and cap at 0 C and 0.55 V: the 20 kohm degeneration
and the 200 kohm pull-up are both low there, so the cliff falls to 1.43 (map_slope), the range
margin to -55 mV, a cycle of period 4 appears, and y misses its DC value by 15.9 mV. The whole
circuit takes its 128 bits at three crossings; at tt 70 C 0.60 V and at fs ready never rises,
the start-up test failing on bits that alternate. No block was mended for them: each follows
from the map, whose next step is above.

### What the whole bench does not run

The whole bench runs each corner at its own point alone, so CI never ran the whole circuit at the
other points that each process corner's code must hold. Scratch runs of the whole deck outside
CI, on the extracted core with the logic, found these failures inside the stated ranges:

1. At tt 0 C 0.65 V, tt 70 C 0.65 V and ff 70 C 0.55 V the loop locks into a short cycle, fail
   rises and no 128 bits are taken. At tt 0 C 0.65 V fail rises just after ready.
2. At tt 0 C 0.55 V the bits run in long stretches of 001, and at ff 0 C they lean to 0, so the
   ones fraction is missed at both.
3. At ff_hot the typical code locks the loop, fail rises and ready never rises.
4. At ff_hot from the seed 0 V, in a run far longer than the bench's, the loop locks well after
   ready into a cycle longer than 8, whose bits pass every health test and leave with ready high.
5. With `enable` high while DVDD comes up, the flops can start with ready set, and bits then
   leave with no start-up test (a run of the logic alone in Icarus).

The first follows from the map: the reference run's mapdc runs find short cycles at those
points, with Lyapunov exponents below zero. At ff 0 C the map spends most clocks below vref. At
tt 0 C 0.55 V the loop map meets every map row, and why its 128 bits fall short was not looked
into. The third is the trim's: code 13 places the cliff for a typical die, and the code must
match the die's process corner. The fourth lies beyond the lag tests, which end at lag 8. The
logic has no power-on reset, so `enable` must be low while DVDD comes up. The map's cases close
with the map rows (section The map on the redrawn core), and none is mended yet.

Inside CI too, bits that meet every row can repeat. In the clean-clone `.ci/run` of revision
59f32fe, the first 64 bits of the seed from 0 V at mismatch sample 3 repeat with period 15 from
the third bit on (110100110100100), yet the sample meets both mismatch rows, since the
short-cycle row counts periods of 8 or less and that seed's ones fraction is 0.484. For every
other seed that gave bits (tt, ff_hot, and samples 2 to 4 and 6 to 8), the best lag from 1 to 32
of the first 64 bits still misses in 5 or more places, with the fewest, 5 at lag 26, at ff_hot,
whose bits are mostly 0. The 128 bits were not tested for longer periods. Its cause was not looked
into, and nothing is mended; it is left to the map work.

## Model of the map

`model/alfin_map.sv` steps the loop once a clock: the tracking hold settles from the value it
brings back towards the cell's DC curve g(x), piecewise linear between knots that keep every
sample of the sweep within 1 mV, and the stack gives x' = G y + a x + c + p (y - y_mid)^2 +
k (y_end - y_start) plus the hold noise of the `.noise` estimate. `tools/model.tcl` fits g to the
DC sweep, the residual r and pedestal e0 to the tracking steps, and G, a, c, p and k to the
one-step points, all by least squares, on the extracted core at each corner; the figures are in
the datasheet (section Model).

### The model missed the loop map by 23 mV

The first model bench used the map deck's own 17 preset levels, which put x_start between 0.28
and 1.05 V at tt, while the 33 points of the comparison span the sweep from 0 to 1.32 V. Outside
the one-step points the extracted loop map holds its correction, and the model keeps its a x
term, so the two parted by up to 68 mV at x = 0 and by 23 mV RMS (`signoff sim model --corner
tt`). Within the one-step points they agreed within 4 mV. The model bench now runs the deck with
25 levels from -0.12 V to 1.45 VDDA - 0.2 V, so that the one-step points span x from 0.07 to
0.11 V up to 0.11 V short of the top at the three corners, and the RMS fell to 4.2 to 7.3 mV.

### A level below zero pulled y down

The deck held both holds on its first preset level through the DC sweep and the noise run. At
-0.12 V the track switches' gates sit above their sources, and at ff_hot their leakage pulled y
down by 0.6 mV on the flat top and the noise estimate read 4.98 mV instead of 1.04 mV. The holds
now sit at 20 mV through the sweep whatever the first level, and the model bench's noise
figures equal the map bench's at the same point.

### The model's slicer read y one step late

The slicer took `q <= #1 (y > vref)` on the rising edge of `lclk`, the same edge on which the
tracking hold samples y, and an intra-assignment delay evaluates its right-hand side at once, so
every decision read the y of the clock before (every one of 2000 in the model bench's driver,
found when the logic testbench was put around the model). The slicer now waits a nanosecond
before it reads y. The entropy estimates, taken on counts, barely move with a one-step shift.

### A circuit slip for the model

Three slips were tried on copies at tt, each through the model bench: the latch's sampling
switches on the wrong clock phase, the vshift decoupling capacitors on vstart, and the
replica's source resistor a decade long. Each moved the model's fitted figures (the latch slip
raised the noise estimate from 0.98 to 1.30 mV; the replica slip moved the lift from 69 to 58 mV,
the coupling from 0.045 to 0.057 and the settling residual tenfold), but none moved `rms_mv` past
4.9 to 5.5 mV, because the model is fitted to each corner's own curve and follows a changed
circuit. The replica slip also starves M3 and the limiter, and the map bench catches it:
`map_slope` falls to 1.15 at ss_cold 0 C 0.55 V, and `map_settle` reaches 22 mV at tt 0 C
0.55 V. It is the planted fault `replica_resistor_decade_long`, aimed at `core_map_slope` of the
drawn core's configuration, which runs the same map deck on the same netlists at the same 12
points. Aimed at `map_slope` in the whole IP's configuration, it ran after the whole-circuit runs,
two map runs at a time, and took `.ci/run` to 31 minutes 43 s; the drawn core's configuration
runs it beside them.

## Logic flow

`flow/flow.tcl` takes `alfin_logic` through the stock OpenROAD flow on sky130hd with the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5% derate in the SDC.
In the reference run the flow bench routes the logic with no violation, with setup slack of
49.40 ns slow and 49.76 ns fast, set by the 50 ns bound on the asynchronous `enable`, and hold
slack of 0.682 ns slow and 0.208 ns fast. The decision `q` now moves a few nanoseconds after the falling edge and is taken on
the rising edge, so its input delay is set against the falling edge.

An earlier version of these notes gave a hand run of `make flow` with slacks of 49.27 and
49.71 ns of setup and 0.731 and 0.226 ns of hold against the flow bench's 49.70, 49.87, 0.713 and
0.219 ns "on the same revision". They were not the same logic: the hand figures were taken while
the health test still had the cutoffs of H = 0.8 (repetition count 26, adaptive proportion 55),
and the cutoffs of H = 1/2 came in between. `make flow` by hand on the flow files and logic of
that CI run gave the bench's figures to the picosecond. The older logic was not run again.

## Recorded figures

### Map figures

From the reference run (the `.ci/run` of revision a509eae on a clean clone with an empty HOME),
on the extracted core at the code chosen for each process corner. The slope and the
fixed-point, range and chaos margins are taken on the loop map, the DC curve corrected to the
one-step transient; the loop gain, x share and lift are the least-squares fit of the one-step
points to x' = G y + a x + c; the entropy is the lesser of the most-common-value and Markov
estimates of the vref bits along 10^5 iterations with the hold noise that `.noise` estimates
with the tracking hold on y (the noise column, rms on x); the shortest cycle is searched without
noise.

| corner | temp | vdda | code | slope | fixed margin (mV) | range margin (mV) | shortest cycle | entropy (bit) | Lyapunov (bit) | chaos margin (mV) | ones | loop gain | x share | lift (V) | settling (mV) | noise (mV) | orbit current (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.55 V | 13 | 2.67 | 53.6 | 76.3 | none | 0.58 | 0.59 | 13 | 0.44 | 1.808 | 0.046 | 0.139 | 1.3 | 0.67 | 2.04 |
| tt | 0 C | 0.65 V | 13 | 3.51 | 59.3 | 38.8 | 4 | 0.99 | -0.01 | 40 | 0.50 | 1.801 | 0.047 | 0.152 | 0.6 | 0.58 | 7.09 |
| tt | 70 C | 0.55 V | 13 | 2.77 | 66.8 | 46.2 | 3 | 0.59 | 0.22 | 55 | 0.50 | 1.785 | 0.045 | 0.133 | 0.7 | 0.61 | 4.11 |
| tt | 70 C | 0.65 V | 13 | 2.95 | 50.5 | 92.5 | 3 | 0.50 | -0.03 | 19 | 0.33 | 1.797 | 0.050 | 0.134 | 0.5 | 0.67 | 7.18 |
| ss_cold | 0 C | 0.55 V | 15 | 1.66 | 20.4 | -1.0 | 1 | 0.00 | -1.43 | -26 | 0.00 | 1.842 | 0.044 | 0.132 | 3.5 | 1.41 | 1.26 |
| ss_cold | 0 C | 0.65 V | 15 | 3.59 | 64.5 | 13.0 | 4 | 0.94 | 0.63 | 81 | 0.52 | 1.817 | 0.042 | 0.157 | 2.1 | 0.57 | 4.93 |
| ss_cold | 70 C | 0.55 V | 15 | 2.75 | 70.4 | 33.2 | none | 0.49 | 0.56 | -13 | 0.53 | 1.807 | 0.040 | 0.135 | 2.8 | 0.60 | 2.72 |
| ss_cold | 70 C | 0.65 V | 15 | 3.14 | 58.8 | 66.6 | 3 | 0.62 | 0.54 | 59 | 0.40 | 1.811 | 0.043 | 0.142 | 1.4 | 0.68 | 5.70 |
| ff_hot | 0 C | 0.55 V | 8 | 2.84 | 52.0 | 65.4 | 5 | 0.68 | 0.71 | 22 | 0.38 | 1.787 | 0.053 | 0.135 | 0.6 | 0.57 | 2.73 |
| ff_hot | 0 C | 0.65 V | 8 | 3.46 | 53.7 | 62.3 | 4 | 0.67 | 0.66 | 15 | 0.37 | 1.783 | 0.054 | 0.145 | 0.7 | 0.58 | 6.77 |
| ff_hot | 70 C | 0.55 V | 8 | 2.71 | 61.0 | 69.0 | 3 | 0.50 | -0.13 | 24 | 0.33 | 1.768 | 0.052 | 0.128 | 0.3 | 0.61 | 5.08 |
| ff_hot | 70 C | 0.65 V | 8 | 2.94 | 44.6 | 49.1 | none | 0.38 | 0.54 | -6 | 0.23 | 1.782 | 0.058 | 0.126 | 0.3 | 0.67 | 7.07 |

### Orbit power at tt

The mean VDDA power over the 128 iterations after ready is 3.31 and 3.33 uW at tt for the two
seeds in the reference run, within the 4 uW limit but over the plan's 3 uW, and 2.87 to 4.56 uW
over the six mismatch samples that reach ready. The ladder draws about 1 uA of it, 0.62 uW at tt
against the plan's 0.2 uW, since its taps must settle within the 2 us after wake (section The
ladder's taps after wake). The map cell's own current, weighted over the loop map's orbit, is in
the table above (`orbit_current_ua`).

### Health test

The health test's H is restated from the model's bits as the lesser of the most-common-value
and Markov estimates (Recommendation for the Entropy Sources Used for Random Bit Generation,
sections 6.3.1 and 6.3.3), held between 0.5 and 0.8. The lesser of two estimators is an upper
bound on a full non-IID assessment. In the reference run the model bench's 10^6 bits at each corner (map seed 1) give a Markov
estimate of 0.756 bit at tt, 0.418 at ff_hot and 0 at ss_cold, where the map sits on a fixed
point, and most-common-value estimates of 0.781, 0.322 and 0, so the worst corner is ss_cold. H stays at its floor of 1/2, and the logic's
cutoffs are those of H = 1/2. The shortfall stands in `signoff/pending`.

`tools/cutoffs.tcl` takes the estimate, clamps it and prints the cutoffs and their detection
figures, in exact binomial arithmetic. The start-up figures include the decision taken on the
edge that raises ready, which the repetition count checks on that edge. Online windows are
counted from the first after ready, with the repetition count's run carried from window to
window. The ideal source is independent with its more likely value at probability 2^-H.

| figure | H = 1/2 (in the logic) | H = 0.8 |
|---|---|---|
| repetition count cutoff | 41 | 26 |
| adaptive proportion cutoff, 64-bit window | 61 | 55 |
| decisions for a stuck source to fail | 41 | 26 |
| p(1) = 0.9, start-up test fails (all three tests) | 0.119 | 0.847 |
| p(1) = 0.9, start-up test fails on the repetition count alone | 0.045 | 0.308 |
| p(1) = 0.9, start-up test fails on the adaptive proportion alone | 0.102 | 0.815 |
| p(1) = 0.9, expected online windows to the first failure after ready | 7.0 | 1.18 |
| ideal source at H, start-up false alarm per wake | 6.0e-6 | 1.04e-5 |

The start-up test first checked each window for a period of 8 or less over all 64 decisions.
A map that locks into a short cycle within its first few decisions passed it, because the period
check asked for the period over the whole window: the tent map with its lift at 0.45 opened its
start-up window with two decisions before a 1010 lock, raised ready, and failed only on the
first online window, after 64 locked bits had left. Each lag p from 1 to 8 now keeps a
repetition count of its own, the run of decisions with b[n] = b[n - p], failing at the
repetition count's cutoff of 41. For a source at H = 1/2, whose decisions flip with probability
2^-1/2 = 0.707, a lag-2 run of 41 has a false-alarm probability of 3.5e-6 a wake (65 tested
decisions), and all eight lags together at most 1.6e-5; online every lag stays under 2.0e-7 a
decision. A lock of period p that starts before decision 25 - p fails the start-up test within
41 + p decisions of its start; one that starts later lets at most 40 + p locked bits out before
fail rises (`tclsh tools/cutoffs.tcl 0.5`, and the logic testbench's late-lock cases, which lock
after ten random decisions and just after each boundary). A cycle of period 3 with one noisy
point in each cycle breaks every lag's run and passes every test, a listed miss of the logic
testbench.

`make false-alarms` runs the logic around the model for 10^6 tested decisions a map, map seed
1, and wakes it again after each failure. On the first drawn core's tt map the lag counts raised
fail 143 times (86 by lag 2 and 57 by lag 5), since that map mostly alternated. On the redrawn core's tt map (the model bench's coefficients at
tt of revision e81b643, copied into `tests/logic/map_tt.par`) and on the ideal tent map, the run
at revision 58b0086 raised no fail in the start-up window or in 15,623 online windows, by any
test. Both maps together take about three minutes on one core.

### CI time

`make signoff` by hand took 24 minutes on 8 cores with both configurations side by side
(alfin_chaos 1382 s of benches and 50 s of faults, chaos_core 421 s and 469 s). The whole bench
is most of it: each whole run is a 112 us transient at a 1 ns step, about 140,000 points, 4 to 5
minutes a seed on an idle core, and the configuration runs 11 of them (three corners and eight
mismatch samples), two seeds each. The seeds now run side by side, which halved `make demo`
from 8.5 to 4 minutes, and the two configurations run side by side so that each fills the other's
idle cores. A coarser step was tried and rejected: a 5 ns limit ran 2.3 times faster but moved
the first held value by 1.1 mV, and the chaotic orbit apart within ten clocks. The mapdc bench
takes about a minute a point after its DC sweep stopped needing gmin stepping (above), and the
circuit fault now aims at the sleep bench, one run at ff_hot, instead of the map rows' 12 points
on three corners. At the revision that first drew the core, `.ci/run` on a clean clone with an
empty HOME took 24 minutes 7 s on 8 cores (make test 1448 s; alfin_chaos 1372 s of benches
and 53 s of faults, chaos_core 427 s and 463 s side by side), against the aim of 30 minutes,
and ended SIGNOFF OPEN for alfin_chaos and SIGNOFF PASS for chaos_core. With the mapdc deck's
two periods for the largest steps added, `.ci/run` on a clean clone with an empty HOME took 22
minutes 38 s (make test 1358 s), with the same verdicts.

The model and flow benches and the ladder's replica fault took it to 31 minutes 43 s (make test
1903 s). Signoff runs the whole-circuit runs first and shares a configuration's jobs among its
faults, so the replica fault's 12 map runs, aimed at `map_slope` in the whole IP's configuration,
ran two at a time after the whole-circuit runs (408 s of faults), and the model bench waited
behind them too. Giving signoff half as many jobs again as cores brought the faults to 222 s but
slowed the benches by the same amount (30 minutes 38 s). The fault now runs in the drawn core's
configuration, aimed at `core_map_slope`, beside the whole-circuit runs, and `.ci/run` of revision
581f4a1 on a clean clone with an empty HOME took 26 minutes 20 s (make test 1581 s; alfin_chaos
1500 s of benches and 48 s of faults, chaos_core 402 s and 664 s side by side), SIGNOFF OPEN for
alfin_chaos and SIGNOFF PASS for chaos_core.

The role change's interlocks and the redrawn core made each whole-circuit run longer: one seed
of the whole bench at tt on the extracted core took 704 s on a busy machine with the 1 ns step
limit (a scratch copy of the bench's deck beside others of its kind), against 4 to 5 minutes
before. Three changes were tried on that deck. The Gear method took 757 s, and d_cosim reported a
time reversal in the logic at 15 role changes. A relative tolerance of 2e-3 with a 2 ns step
limit gave the same time reversals. A 2 ns step limit alone took 560 s, and its held values
stayed within 0.1 mV of the 1 ns deck's for the first seven iterations before the orbits parted,
as chaotic orbits do, so the bench now runs with it. The reference run's `.ci/run` took 58 minutes 44 s on 8 cores (make test 3524 s; alfin_chaos
and chaos_core side by side, chaos_core's two faults taking 1633 s of map runs), against the aim
of 30 minutes, so the aim is missed and stands in `signoff/pending` (`ci_time`). The eight
whole-circuit jobs of the first wave, two seeds each on 8 cores beside the drawn core's map runs,
took about 25 minutes. Cutting it further needs a cheaper whole-circuit run than these
transistor-level interlocks give, for instance drivers with fewer gates, or fewer events per edge.

On a slower machine the same runs no longer finish within signoff's time-out. A `.ci/run` of
revision 5ebdac7 on a clean clone with an empty HOME took 6167 s of make test and ended SIGNOFF
FAIL for alfin_chaos: the first wave of whole-circuit runs (tt, ss_cold, ff_hot and mismatch
samples 1 to 5) hit the 40-minute time-out at about 101 of their 112 us, so those rows had no
value, while chaos_core passed. On that machine, idle, the whole bench at tt alone (`signoff sim`,
two seeds side by side) took 741 s and gave the reference run's figures, against 560 s for one
seed on the earlier machine. Beside the drawn core's map runs each whole run gets about a third
of a core. The `.ci/run` of revision d0cb831 on the same machine (make test 5855 s) failed the
same way for alfin_chaos, and chaos_core failed too: its map run at tt 0 C 0.55 V had not
finished after signoff's 30 minutes, so `core_map_slope` had no value there and both of its
faults could catch nothing.

Each configuration now runs alone on all the cores, the drawn core's after the whole IP's, in
place of the two side by side. Signoff gives each configuration as many jobs as there are cores,
and each whole-circuit job runs two ngspice, so side by side about 24 simulations shared 8 cores.
Alone, the first wave of eight whole-circuit jobs is 16 simulations on 8 cores. A `.ci/run` of
revision e3ea472 on a clean clone with an empty HOME took 4441 s of make test on this machine:
alfin_chaos 3213 s, SIGNOFF OPEN as before, its row table and whole-circuit logs giving each
figure of the README's results table as the reference run did, and chaos_core 1170 s (442 s of
map runs and 727 s of faults), SIGNOFF PASS. Its first whole-circuit jobs took 1664 to 1773 s,
against the 40 minutes that the bench then allowed, so the bench's time-out is now 60 minutes. A
second clean-clone `.ci/run`, of revision 59f32fe with that time-out, took 5821 s of make test on
the same machine, with the same verdicts and figures: alfin_chaos 4192 s, its first whole-circuit
jobs 1975 to 2100 s, and chaos_core 1578 s. The machine's speed varied by about a third between
the two runs, and the slower one left 23 minutes of CI's two hours. The work is the same either
way, so the time of `make signoff` is about what the cores take to do it. Runs on this machine
put that at about 30,000 core-seconds, so that two cores could not finish it within CI's two
hours: 11 whole-circuit jobs of two 741 s simulations, 48 map runs (12 in the whole IP's
configuration, and 36 in the drawn core's: 12 for its row and 12 for each fault), 30 offset
samples of 99 s and 3 model runs of 442 s (`signoff sim` at tt). One map run by hand on an idle
machine took 181 s, 85 s of it the curve sweep and 93 s the one-step transient, and 246 s through
`signoff sim` with five other simulations beside it.

The curve sweep is slow only under signoff's ngspice settings. With `ngbehavior=hsa`, ngspice
solves every point of a DC sweep afresh as an operating point, rather than from the point
before: the sweep's 1250 points took 86,572 Newton iterations (69 a point) and 96 s, against
2,754 and 2.4 s for the same deck without that setting; over 101 points the core's schematic
took 7,954 iterations against 388, and the map cell alone 1,679 against 243. The sweep is left as
it is: a coarser sweep, or a slow ramp in a transient, would change the map figures that the
documents give, and neither was tried.

## Earlier failures of the first cut

### The bottom-plate gates oscillated

The first whole run advanced 20 ps a step. The break-before-make pair of nor gates in each
hold had its second input wired to its own delayed output, a ring oscillator. Each gate now
takes the other's delayed output.

### Kickback on y decided every bit as 1

With the holds open, y carries about 40 fF, and the latch's 5/1 um input devices kicked it
up 180 mV as the tail turned on, against 20 mV on vref's 1 pF. Every decision came out 1. The
latch now samples both inputs onto equal 50 fF capacitors that open one inverter after the
clock rises, before the tail turns on, so the kickback is common mode and stays off y.

### Early bits were read from an unknown state

At ss_cold, `early_bits` read 1. Before the first clock edge the simulated flops of the logic
are unknown, which the bridge shows at mid-rail, exactly the threshold at DVDD = 1.62 V. The
measure now starts at the first clock edge; the reset test of the logic covers the unknown
state.

### The first cut's map

The first cut closed the loop at a gain of one through a lift of about 0.39 V. Its curve was a
smooth, logistic-like map: a cliff of 3 to 3.6, a vertex rounded over 60 to 75 mV and a rising
branch of 0.2 to 0.6. Its hold range margin was missed at 70 C and 0.55 V on every corner and at
ss_cold 0 C 0.55 V (best -16.6 mV, `.ci/run` of the first cut), after four recorded attempts on
the bias, the diode reference, the degeneration and M1's body, and its bits at tt mostly
alternated. That is the finding that moved the plan to the stacked hold above.
