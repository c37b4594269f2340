# Design notes

These notes keep each design failure met so far with its cause and fix, each attempt at a
missed limit, and the figures that the specification asks to be recorded. Runs named
`.ci/run` are the CI script on a clean clone, which runs `signoff run signoff/alfin_chaos.toml`;
runs named `signoff run` are that command run by hand, and runs named `signoff sim` single
benches. Scratch sweeps, made outside the project with throwaway decks, are named as
such and were not kept. All figures are schematic.

## Map cell and bias

The map is g(x) = y(x) + vshift. M2 (nfet_01v8_lvt 1.4/0.35) pulls y down through 21 kohm of
res_high_po, M1 (1.4/0.35) follows x onto y at high x, and the load is M3 (pfet_01v8_lvt
2/0.35, gate vc) beside a 370 kohm res_high_po pull-up. The ladder hangs a 16-tap trim string
and a divider from an lvt diode, so that vshift (0.95 of tap4) and the cliff tap follow the
follower's threshold over process and temperature.

### Ratiometric vshift found no common chaotic region

The first ladder took vshift as a fixed fraction of VDDA. A scratch sweep of the map over the
tap and the vshift fraction (tap 40/64 to 57/64 of VDDA, vshift 0.40 to 0.79 of VDDA, 15
process, supply and temperature points) found no pair that was chaotic at all four supply and
temperature ends of any one process corner. The window in vshift moves about -0.6 mV/K and
does not scale with VDDA. The fix was the diode reference: an lvt diode, 5.6/0.35 at about
0.3 uA, falls about 0.75 mV/K, as the follower's gate-source drop does. With vshift hung from it
the map was chaotic at every point but 0 C and 0.65 V, where a period-3 window sat. Hanging the
divider on tap4 instead of the diode gave vshift the supply slope that moved that point out of
the window.

### The bottom-plate gates oscillated

The first whole run advanced 20 ps a step. The break-before-make pair of nor gates in each
hold had its second input wired to its own delayed output, a ring oscillator. Each gate now
takes the other's delayed output.

### Kickback on y decided every bit as 1

With the holds open, y carries about 40 fF, and the latch's 5/1 um input devices kicked it
up 180 mV as the tail turned on, against 20 mV on vref's 1 pF. Every decision came out 1. The
latch now samples both inputs onto equal 50 fF capacitors that open one inverter after the
clock rises, before the tail turns on, so the kickback is common mode and stays off y.

### The bits alternated and the start-up test failed

With M1 and M2 at 4/0.35 and 300 fF holds, the whole circuit at tt gave 0101 for 70 clocks
and the start-up test raised fail for a period of 2. Two causes worked together. The y node
settled upward through the 370 kohm pull-up with a 120 ns time constant, so high outputs fell
50 mV short, and vref sat near the fixed point, so every point above it mapped below it. The
fix shrank M1 and M2 to 1.4/0.35 (8.5 fF on x, from a scratch ac run on the core), the holds
to 200 fF (23 times the x node), and moved vref to 0.55 of tap4, between the fixed point and
the vertex. The whole run at tt then met every row (`signoff sim whole --corner tt`).

### Early bits were read from an unknown state

At ss_cold, `early_bits` read 1. Before the first clock edge the simulated flops of the logic
are unknown, which the bridge shows at mid-rail, exactly the threshold at DVDD = 1.62 V. The
measure now starts at the first clock edge; the reset test of the logic covers the unknown
state.

### The trim code barely moves the map

The 370 kohm pull-up carries 0.8 uA at the cliff while M3 carries 0.1 to 0.3 uA, so the
replica sets only a quarter of the load current. Codes 0 and 15 move the range margin by 1 to
4 mV (scratch sweep of the map over codes at 15 points). The cliff still follows the diode,
which is what holds it over temperature, but the trim has little left to correct. Giving M3
the larger share needs a steeper degeneration and a higher tap, which moves every figure, and
is left for the next round of the map.

## Missed limit: hold range margin

`map_range` is missed at 70 C and 0.55 V on every corner and at ss_cold 0 C 0.55 V, best
figure -16.6 mV (ss_cold 70 C 0.55 V, `.ci/run`). The points at 70 C and 0.55 V also lock into
short cycles (`map_no_short_period`). The margin is g(M) - x* there, the condition that the
two bands of the orbit merge. At the three whole-circuit corners the best margin over any vshift is +19 mV
(tt), +16 mV (ss_cold) and +13 mV (ff_hot) (scratch sweep of vshift on the map's DC curve), so
the map shape, not the bias, sets the limit: the vertex between cliff and follower is rounded
over about 60 mV as M1 turns on, and the cliff flattens at 70 C and 0.55 V.

1. vshift as a fixed fraction of VDDA, with the tap trimmed: no pair of tap and vshift was
   chaotic at all four ends of any process corner (scratch sweep, 15 points).
2. vshift and the taps from an lvt diode (widths 4, 5.6, 8, 11, 16, 22 and 32 um), divider
   top at the diode or at tap 1 to 7, vshift at 0.95 or 0.97 of that tap: at best only 70 C
   0.55 V and ss 0 C 0.55 V stay negative, and at 70 C 0.55 V the best is -10 to -15 mV
   (scratch sweeps of the map over 15 points each).
3. A steeper and more degenerated cliff: 17 kohm in M2's source, and 40, 60 and 100 kohm with
   a 500 to 800 kohm pull-up. The steeper cliff raised the margin at 70 C 0.55 V to -7 mV on
   ff but put period-3 windows at 0 C 0.65 V, and the stronger degeneration lowered every
   margin, to -18 mV at best at 70 C 0.55 V (scratch sweeps).
4. M1's body tied to its source (an isolated p-well): the follower slope rose from 0.55 to
   0.64 but the margin at 70 C fell to -18 mV (scratch sweep at tt).

## Missed rows of the whole circuit at ss_cold, ff_hot and over mismatch

At ss_cold the seed from 0 V reaches ready at 35.75 us and later raises fail, and the other
seed never reaches ready; at ff_hot neither does (`.ci/run`). In 3 of the 8 mismatch samples at
tt the online test raises fail after ready. Even at tt, where every row is met, the bits
mostly alternate with a 00 every 4 to 8 bits (first 64 bits of the seed from 0 V:
0101010100010101000101010001010100010101000101010101000101010001), so they carry far less
than one bit of entropy each. In each case the bits mostly
alternate, because the range margin of the map at that point is a few millivolts (-2 mV at
ss_cold 0 C 0.55 V and +1 mV at ff_hot 70 C 0.65 V at the typical code) and the two bands of
the orbit hardly merge. These rows wait on the map shape above.

## Recorded figures

### Map figures

From `.ci/run` on a clean clone (mapdc, code 8 at tt, 15 at ss_cold, 10 at ff_hot):

| corner | temperature | vdda | slope | fixed margin (mV) | range margin (mV) | shortest cycle | orbit current (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.55 V | 3.19 | 40.9 | 7.5 | none | 2.19 |
| tt | 0 C | 0.65 V | 3.63 | 33.9 | 40.6 | none | 2.94 |
| tt | 70 C | 0.55 V | 2.85 | 41.2 | -11.5 | 8 | 2.08 |
| tt | 70 C | 0.65 V | 3.27 | 35.0 | 8.8 | none | 2.46 |
| ss_cold | 0 C | 0.55 V | 3.23 | 43.2 | -9.8 | none | 2.15 |
| ss_cold | 0 C | 0.65 V | 3.61 | 37.3 | 27.0 | none | 3.35 |
| ss_cold | 70 C | 0.55 V | 2.87 | 44.7 | -16.6 | 4 | 2.04 |
| ss_cold | 70 C | 0.65 V | 3.23 | 39.1 | 15.7 | none | 2.79 |
| ff_hot | 0 C | 0.55 V | 3.20 | 37.9 | 10.6 | none | 2.54 |
| ff_hot | 0 C | 0.65 V | 3.57 | 32.1 | 30.2 | none | 3.33 |
| ff_hot | 70 C | 0.55 V | 2.83 | 39.1 | -11.5 | 8 | 2.56 |
| ff_hot | 70 C | 0.65 V | 3.17 | 33.8 | 1.7 | none | 3.19 |

### Chaotic window in trim codes

`make sweep-trim` (schematic, 2026-12-25) ran the map bench at the 16 codes on each corner at
0 and 70 C and 0.55 and 0.65 V, and wrote the codes that meet every map row, with no cycle of
8 or less, to `doc/trim-sweep.md`:

| corner | 0 C, 0.55 V | 0 C, 0.65 V | 70 C, 0.55 V | 70 C, 0.65 V |
|---|---|---|---|---|
| tt | 0 to 15 | 0 to 15 | none | 0, 1, 5 to 15 |
| ss_cold | none | 15 | none | 0 to 15 |
| ff_hot | 0 to 15 | 0 to 15 | none | 7 to 13 |

The codes chosen are 8 at tt, 15 at ss and 10 at ff, in the middle of each window where
there is one. The window is wide because the code barely moves the map (see above), and it is
empty where the map shape itself misses.

### Orbit power at tt

The mean VDDA power over the 128 iterations after ready is 1.56 and 1.55 uW at tt for the
two seeds (`.ci/run`, whole). The map cell's own current, weighted over 10,000 iterations of
its DC curve, is in the table above (`orbit_current_ua`), 2.1 to 2.9 uA at tt, and the ladder
with its replica draws 0.36 to 0.72 uA at tt (`signoff run`, mapdc).

### CI time

`.ci/run` on a clean clone with an empty HOME took 665 s on 8 cores, against an aim of 30
minutes; the signoff run in it took 615 s for the benches and 29 s for the two planted
faults.
