# Design notes

These notes keep each design failure met so far with its cause and fix, each attempt at a
missed limit, and the figures that the specification asks to be recorded. Runs named
`.ci/run` are the CI script on a clean clone, which runs `signoff run` on every configuration;
runs named `signoff run` are that command run by hand, `signoff sim` single benches and
`make sweep-trim` the trim sweep. Scratch evaluations, made outside the project with throwaway
scripts, are named as such and were not kept. All figures are schematic unless a row says
extracted.

## Map cell, holds and bias

Each hold samples y on two 7 um MIM units (102 fF each at typical) and, when it drives x, stacks
them on the vshift tap, so the next x is about 2y + vshift less the charge that the stack shares
with x. In the map cell M2 (nfet_01v8_lvt 2/0.35) pulls y down through 20 kohm of res_high_po
and an lvt limiter that carries ten times M3's current, M1 (2/0.35, body on its source) follows
x onto y past the vertex, and the load is a 200 kohm pull-up beside M3 (pfet_01v8_lvt 4/0.35,
gate vc). The limiter's gate comes from a quarter-size copy of M3 into a diode, so its current
tracks M3. The ladder is a string of 21 units of 25 kohm from VDDA down to an lvt diode. The trim
tree picks one of taps 5 to 20 for the replica (a quarter of M2 with four times its resistor,
loaded by a diode a quarter of M3), which sets vc so that M3 carries what M2 carries at that tap.
One divider from the diode gives vshift at 0.30 (0.10 to 0.13 V), vstart at 0.65 and vref at
0.90 of the diode voltage. Both holds track vstart while the logic's `preset` is high during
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
so vref now comes from the diode's divider at 0.90, and the middle tap's divider is gone.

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

### Settling at ss_cold

At ss_cold 0 C the pull-up is 20% higher and the holds 10% larger, and y settles to within 15 to
21 mV of its DC value at 0.55 V at the codes that keep the cliff inside the hold range, on the
extracted core (`make sweep-trim`, codes 13 to 15). The largest error is on the steps that start
from the top of the range, where M2 is off and the pull-up alone charges the tracking hold and
y's 26 fF of extracted wiring. At tt and ff_hot the codes chosen settle within 3.5 mV.

## Missed limits and rows

The map at 0.55 V and at 70 C does not give 0.5 bit of real entropy at any code. The cause is
the vertex. Past it M1 carries (y - y_floor) / RL, so its gate-source drop grows by nUt for each
nUt of y, and the follower only reaches 0.75 about 100 mV above the floor; at 0.55 V the orbit
spans about 0.35 V of y, and the rounded vertex and the shoulder of the flat top take a third of
it. With the loop's gain of 1.5 the rising branch is then barely expanding, and at 70 C, where nUt
is a quarter larger, the loop map falls into a stable cycle of period 3 that its 1 mV of hold
noise does not break. Its bits read 0.50 in the entropy figure (the noise makes the cycle's
transitions look random to the Markov estimate), but the noise-free cycle search finds period 3,
so `map_no_short_period` rejects it. The attempts:

1. The cell as first retuned for the stacked hold (M2 4/0.35, 20 kohm, limiter at ten times M3,
   250 kohm pull-up, M1 2/0.35): entropy 0.42 to 0.59 at the four tt points, periods of 3 and 7
   at three of them, settling within 2 mV (`signoff sim mapdc --corner tt`).
2. M2 halved to 2/0.35 to lighten x: the loop gain rose from 1.45 to 1.51; entropy 0.39 to 0.60,
   period 3 at two points (`signoff sim mapdc --corner tt`).
3. Units of 10 um (about 200 fF) with a 120 or 150 kohm pull-up and 10 kohm of degeneration, to
   cut a and keep settling: settling rose to 5.6 to 6.1 mV at 0.55 V, the orbit current to 10 to
   11 uA at 0.65 V, and entropy fell to 0.04 to 0.60 (hand runs of the mapdc deck at tt).
4. vshift at 0.25 and 0.35 of the diode instead of 0.30: the period-3 cycle at 70 C stayed at
   both, with the bits at exactly one in three (hand runs of the mapdc deck at tt, code 11).
5. A scratch evaluation of the real ladder's DC curves on the measured loop map, over the vshift
   share, the vref share and the code: no single bias reached 0.5 bit at more than 8 of the 12
   points, and none at ff 70 C 0.55 V.

A loop gain of one, the plan's fallback, would take the rising branch below one and is worse. The
next step is a sharper vertex: a follower whose current does not start from zero at the vertex,
or a rising branch made by a gain stage rather than a follower.

MISSED_TABLE

## Recorded figures

MAP_FIGURES

### Orbit power at tt

POWER_TEXT

### CI time

CI_TEXT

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
