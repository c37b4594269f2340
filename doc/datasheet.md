# alfin-chaos datasheet

alfin-chaos is a chaotic-map random bit source for SKY130, built for the duty-cycled radio of a
sensor node that draws nonces and link keys from it at each wake. A three-slope transfer cell,
the map cell, is closed in a loop through a ping-pong pair of track-and-holds. Each hold tracks
y on two capacitors in parallel for a whole clock and, when it drives x, stacks them on a small
lift, so the held voltage iterates a chaotic map with a gain of about 1.8 on the held value once
per cycle of a 2 MHz clock. A PMOS-input StrongARM latch slices each held value against a fixed
reference into one bit. A SystemVerilog start-up and online health test releases the bits with
`ready` once its start-up test has passed, and raises `fail` on a stuck source, on a bias past
the adaptive-proportion cutoff of 61 in 64, or on a lock of period 8 or less. The IP runs from a
0.55 to 0.65 V analog rail and a 1.62 to 1.98 V logic rail over 0 to 70 C.

The IP does not yet meet its specification. On the redrawn core the loop's gain on y is 1.77 to
1.84 and x keeps 0.040 to 0.058 of its old value, so the loop-gain rows are met, as are the
map's slope, fixed-point and settling rows. The map still falls into short cycles at 9 of its 12
points and gives under 0.5 bit at 3 of them, and at ss_cold's own point (0 C, 0.55 V) it settles
onto a fixed point, so the whole circuit never reaches ready at ss_cold. The whole circuit meets
its rows at tt's own point (27 C, 0.60 V) alone, and at ff_hot's (70 C, 0.65 V) alone every row
but the ones fraction, where it has too few ones. At tt 0 C 0.65 V, tt 70 C 0.65 V and ff 70 C
0.55 V the loop locks, fail rises and no 128 bits are taken, at tt 0 C 0.55 V and at ff 0 C the
ones fraction is missed, and over mismatch two of eight samples lock into a cycle of period 4.
The model of the map follows the drawn core within 3 mV RMS and its bits give 0.76 bit at tt in
the Markov estimate but none at ss_cold, so the health test runs at its floor of H = 0.5. Each
open row is listed under Not met.

Unless a table names another run, every electrical figure in this datasheet comes from the
`.ci/run` of revision a509eae on a clean clone with an empty HOME, called the reference run
below. It ended SIGNOFF FAIL for `alfin_chaos` (17 of 27 spec items passed) and SIGNOFF PASS for
`chaos_core`, and its `make test` took about 59 minutes (3524 s from the creation of its log to
its last line) on 8 cores. `alfin_chaos` failed rather than stayed open only because one row
without a value, `function_mismatch_cycles`, was missing from `signoff/pending`; the list now
holds it, and every other failing row was on it. In that run the drawn core (the
map cell and both holds) is simulated from its extracted netlist in every bench that contains
it, and the bias ladder and the latch from their schematics. ngspice devices are silent in
transient, so every noise figure is an estimate from `.noise` and is labelled as such.

## Blocks

| block | contents | netlist in the reference run |
|---|---|---|
| map cell (`map_cell`) | M2 (nfet_01v8_lvt 0.84/0.35) pulls y down through 20 kohm of res_high_po and an lvt limiter (36/0.35) that carries nine times M3's current. The limiter's gate comes from three 1/0.35 copies of M3 into three 1/0.35 diodes, repeated rather than widened so that the ratio holds. M1 (nfet_01v8_lvt 0.84/0.35, body on its source in an isolated p-well) follows x onto y past the vertex. The load is M3 (pfet_01v8_lvt 4/0.35, gate `vc`) beside a 200 kohm res_high_po pull-up. An nfet_01v8 footer is gated by `wake`. | extracted, in the drawn core |
| hold pair (`th_pair`) | Two holds, each of two 11 um cap_mim_m3_1 units (about 240 fF each at typical and 217 fF at cap low). Both units track y in parallel for a whole clock and, when the hold drives x, are stacked on the `vshift` tap, so x is about 2y + vshift less the charge shared with x. nfet_01v8 track switches with half-size dummies, preset switches to `vstart`, a select gate of an nfet_01v8 and a 0.42 um pfet_01v8, and bottom-plate switches, all driven on DVDD by gates that carry the interlocks of the role change (section Timing). The interlock chain also drives the latch's `sample`. | extracted, in the drawn core |
| latch (`latch`) | PMOS-input StrongARM on DVDD with pfet_01v8 5/1 inputs. Both inputs are held on equal 25 fF capacitors (3.4 um cap_mim_m3_1 squares) once `sample` falls, before the tail turns on, so the kickback stays off y. Two long-channel inverters fire the tail a few nanoseconds after `sample` falls, and an SR latch keeps `q` until the next decision. | schematic |
| bias ladder (`vc_ladder`) | A string of 21 units of 25 kohm res_high_po from VDDA to an lvt diode. The trim tree picks one of taps 5 to 20 for a replica of M2 (0.42/0.35 with 40 kohm) into a pfet_01v8_lvt diode (2/0.35), which sets `vc` so that M3 carries what M2 carries at that tap. A divider from the diode gives `vshift` at 0.375 and `vstart` at 0.65 of the diode voltage, and a divider of VDDA gives `vref` at 0.6 of VDDA. `vshift`, `vstart`, `vref` and `vc` each carry 0.25 pF (11 um cap_mim_m3_1). nfet_01v8 footer. | schematic |
| logic (`alfin_logic`) | Enable synchroniser, settle sequencer, the holds' requests on the falling edge, start-up and online health test. | RTL, through d_cosim under Icarus in the whole-circuit runs |

The drawn core (`chaos_core`) is the map cell and the hold pair. It measures 218.50 x 107.10 um
(23,401 um^2). The four hold units sit at the centre of a 4 x 4 array of MIM units in common
centroid (A B / B A), and the outer twelve are dummies tied to vss.

## Pins

The pins of the IP are these:

| pin | direction | level | function |
|---|---|---|---|
| `vdda` | supply | 0.55 to 0.65 V | analog rail of the map cell and the ladder |
| `dvdd` | supply | 1.62 to 1.98 V | logic rail of the latch, the switch drivers, the footers' gates and the logic |
| `vss` | ground | | |
| `enable` | in | DVDD | asynchronous wake, low for sleep; must be low while DVDD comes up, since the logic has no power-on reset |
| `clk` | in | DVDD | 2 MHz clock |
| `t0` to `t3` | in | DVDD, static | trim code, 8 t3 + 4 t2 + 2 t1 + t0 |
| `bit` | out | DVDD | one bit a clock, 0 while `ready` is low |
| `ready` | out | DVDD | the start-up test has passed and `bit` is valid |
| `fail` | out | DVDD | a health test has failed, held until `enable` falls |

The analog top `alfin_chaos` (`circuits/alfin_chaos.sp`) has the ports `vdda dvdd vss enable
clk t0 t1 t2 t3 enable_logic clk_logic wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk q`.
The ports after `t3` connect it to the logic:

| port of the analog top | direction | meaning |
|---|---|---|
| `enable_logic`, `clk_logic` | out | `enable` and `clk` through two inverters each, to the logic |
| `wake` | in | footers of the map cell and the ladder on |
| `trk_a`, `trk_b` | in | the hold tracks y, for the whole clock from a falling edge while it is the destination |
| `sel_a`, `sel_b` | in | the hold drives x, for the whole clock from a falling edge while it is the source |
| `lift_a`, `lift_b` | in | the hold's bottom plates stack on `vshift`, with `sel_a` or `sel_b` |
| `preset` | in | both holds track `vstart` instead of y |
| `lclk` | in | latch clock, high while `clk` is low once awake |
| `q` | out | latch decision on y against `vref` |

The blocks inside the analog top have these ports:

| subcircuit | ports |
|---|---|
| `map_cell` | `x y vc vdda wake vss` |
| `th_pair` | `y x vshift vstart preset lclk sample trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss` |
| `chaos_core` | `x y vc vshift vstart preset lclk sample vdda wake trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss` |
| `latch` | `inp inn sample q qb dvdd vss` |
| `vc_ladder` | `vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd vss` |

`sample` runs from the holds' interlock chain to the latch and is not a port of the analog top.

The logic `alfin_logic` (`rtl/alfin_logic.sv`) takes `clk`, `enable` and `q` and drives `wake`,
`trk_a`, `trk_b`, `sel_a`, `sel_b`, `lift_a`, `lift_b`, `preset`, `lclk`, `bit`, `ready` and
`fail`. The port `bit` is the escaped identifier `\bit`, because `bit` is a SystemVerilog
keyword. For d_cosim, `rtl/alfin_cosim.sv` packs the inputs as `[2:0]` = `clk enable q` and the
outputs as `[11:0]` = `wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk bit ready fail`.

## Timing

The clock is 2 MHz, so one iteration of the map takes 500 ns. The roles of the two holds swap on
the falling edge of `clk`. Each hold tracks y for one whole clock and drives x for the next, so
the destination tracks for the clock less the few nanoseconds of the role change.

The logic changes `trk_a`, `trk_b`, `sel_a`, `sel_b`, `lift_a` and `lift_b` together on the
falling edge, from flops of their own, and raises `lclk`. The order within the edge is made by
interlocks in the holds' own DVDD drivers. Every switch opens as soon as its request falls, and
closes only once every switch that conflicts with it is seen open at its gate, by a detector
whose output rises only once the gate is near the nfet threshold:

| step | what happens | waits for |
|---|---|---|
| 1 | the destination's track switches open, so it holds y | |
| 2 | the latch's sampling switches open, so it slices the held value, and its tail fires 2 to 5 ns later | `lclk`, both holds' track switches open |
| 3 | the source's select opens and x floats | |
| 4 | the destination stacks: u2 and u1 leave vss, u2 goes onto u1 and u1 onto `vshift` | its own track and preset switches open |
| 5 | the destination's select closes and x takes the new value | stacked, the other select open, the latch's sampling switches open |
| 6 | the old source unstacks: both bottom plates return to vss | its own select open |
| 7 | the old source starts to track y | its plates on vss, its select and preset switches open |

The preset switches are steps of the same chain, so no hold stacks while a preset switch
conducts. The latch's sampling switches close again when `lclk` falls on the rising edge, and its
SR latch keeps `q` until the next decision. The logic registers `q` on that rising edge, half a
clock after the held value was sliced, and `bit`, `ready` and `fail` change on rising edges.

From `enable` to `ready` the logic runs this sequence:

| step | clocks | what happens |
|---|---|---|
| synchroniser | up to 3 edges | two flops on `clk`, after which `wake` rises, and `preset` on the next falling edge |
| settle | 4 | footers, ladder and `vc` settle while both holds track `vstart` (`preset` high); `preset` falls on the first role change |
| start-up test | 64 | the loop runs, and 64 decisions, from the end of the first destination's first track, pass the repetition-count, adaptive-proportion and lag tests |
| capture and ready | 2 | the last decision is registered and tested, and `ready` rises |
| worst case | 73 | 36.5 us |

`enable` low clears `ready`, `bit` and `fail` at once and drops `wake`, so no bit leaves a map
that is going to sleep. A failed test clears `ready` on the edge that raises `fail`.

## Operating conditions

| corner | process | vdda | dvdd | temperature | res and cap | trim code |
|---|---|---|---|---|---|---|
| tt | tt | 0.60 V | 1.80 V | 27 C | typical | 13 |
| ss_cold | ss | 0.55 V | 1.62 V | 0 C | high | 15 |
| ff_hot | ff | 0.65 V | 1.98 V | 70 C | low | 8 |

One trim code is set for each process corner and held over supply and temperature. The map rows
are judged at each corner's process, logic rail, res and cap and code at 0 and 70 C and at 0.55
and 0.65 V, twelve points in all. The corners' own points are therefore ss_cold at 0 C and
0.55 V and ff_hot at 70 C and 0.65 V. tt has no map run at its own 27 C and 0.60 V.

## Electrical characteristics

Each limit is the specification's. The netlist column says what was simulated: the extracted
core (with the ladder and the latch as schematics), a schematic, the RTL or the model. Where a
bench stopped at a corner, signoff recorded no value for the row there. The figures shown for
such a corner are those that the deck printed in its run folder before the bench stopped, or
read from the waveforms that it wrote there, and the table says so.

### Whole circuit

Two runs at each corner's own point alone (section Operating conditions), one from each seed:
both holds at 0 V (seed 0 V) and hold A at 0.45 V with hold B at 0.15 V (seed 0.45 V). Each
figure is given as seed 0 V, seed 0.45 V. A row met here is met at that point only.

| row | limit | corner | figure | result | netlist |
|---|---|---|---|---|---|
| enable to ready (`ready_time`) | at most 40 us | tt | 36.25 us, 36.25 us | met | extracted core |
| | | ss_cold | ready never rises from either seed | not met | extracted core |
| | | ff_hot | 36.25 us, 36.25 us | met | extracted core |
| fail low (`fail_low`) | fail never high | tt | 0, 0 | met | extracted core |
| | | ss_cold | no value (fail rises in the start-up test, 25.75 and 24.75 us after enable, from the waveforms) | not met | extracted core |
| | | ff_hot | 0, 0 | met | extracted core |
| no bit before ready (`no_early_bits`) | none | tt | 0, 0 | met | extracted core |
| | | ss_cold | no value, since ready never rises | not met | extracted core |
| | | ff_hot | 0, 0 | met | extracted core |
| ones fraction of 128 bits (`ones_fraction`) | 0.35 to 0.65 | tt | 0.367, 0.398 | met | extracted core |
| | | ss_cold | no value; every decision is 0 | not met | extracted core |
| | | ff_hot | 0.156, 0.141 | not met | extracted core |
| cycles of period 8 or less in 128 bits (`short_cycles`) | none | tt | none, none | met | extracted core |
| | | ss_cold | no value, as for the ones fraction | not met | extracted core |
| | | ff_hot | none, none | met | extracted core |
| main function at typical (`function_tt_ones`) | 0.35 to 0.65 | tt | 0.367, 0.398 | met | extracted core |
| main function at typical (`function_tt_cycles`) | no cycle of period 8 or less | tt | none, none | met | extracted core |
| analog rail power, running (`power`) | at most 4 uW at tt | tt | 3.31 uW, 3.33 uW | met | extracted core |

Signoff judges a row at a corner only when the bench gives a value there, so a corner with no
value leaves the row unmet even where the other corners meet it. At ss_cold the loop settles
within the start-up test onto a fixed point with y at 0.31 to 0.35 V, against a `vref` of
0.330 V, and every decision reads 0, so the health test raises `fail` and `ready` never rises
(the waveforms of the run folder). At ff_hot the bits are taken but mostly read 0.

Away from the corners' own points the whole circuit fails at points inside the stated ranges,
with each process corner's code, in runs on the extracted core with the logic outside CI. At tt
0 C 0.65 V, tt 70 C 0.65 V and ff 70 C 0.55 V the loop locks into a short cycle, `fail` rises
and no 128 bits are taken. At tt 0 C 0.55 V and at ff 0 C the bits are taken with too few ones.
The locks follow from the map's short cycles at those points and the few ones at ff from its
bias towards 0 there (section Map). At tt 0 C 0.55 V the loop map meets every map row, and the
cause was not looked into.

The whole bench also prints figures that gate nothing:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| analog rail power, running (uW) | 3.31, 3.33 | no value | 5.59, 5.57 |
| `vshift` just ahead of the first role change less its value ahead of a late falling edge (`vshift_error_mv`, mV) | -6.23, 4.68 | no value | -0.92, 4.69 |

The first 64 bits taken with `ready` high at tt were these:

| seed | first 64 bits |
|---|---|
| 0 V | 1001010000010010010010011000110010000010000010010011000110010101 |
| 0.45 V | 0010011010000100100110001100100000110010011010010100101010100011 |

### Whole circuit over mismatch

Eight mismatch samples at tt with the typical code, two seeds each (`function_mismatch_ones`,
limit 0.35 to 0.65 in every sample, and `function_mismatch_cycles`, no cycle of period 8 or less
in every sample). Both rows are not met, because samples 1 and 5 take no 128 bits and give no
value.

| sample | ones fraction | cycles of period 8 or less | fail seen | power (uW) |
|---|---|---|---|---|
| 1 | not counted: from the seed 0 V the decisions lock into 0011 and fail rises in the start-up test, and from the seed 0.45 V ready rises at 36.25 us and a lock of period 4 raises fail 12 us later | not counted | ready never rises, 1 | no value, 3.10 |
| 2 | 0.352, 0.375 | none, none | 0, 0 | 2.92, 2.90 |
| 3 | 0.484, 0.445 | none, none | 0, 0 | 4.56, 4.46 |
| 4 | 0.414, 0.391 | none, none | 0, 0 | 3.14, 3.11 |
| 5 | not counted: as in sample 1, with fail 2.5 us after ready from the seed 0.45 V | not counted | ready never rises, 1 | no value, 3.21 |
| 6 | 0.398, 0.414 | none, none | 0, 0 | 2.87, 2.88 |
| 7 | 0.398, 0.422 | none, none | 0, 0 | 3.84, 3.81 |
| 8 | 0.398, 0.422 | none, none | 0, 0 | 3.15, 3.23 |

Where one seed never reaches ready, the bench prints no figure for the sample, so the figures of
samples 1 and 5 are those that each seed's deck printed in the run folder, and the locks are
read from its waveforms. The power row is judged at tt without mismatch alone. Samples 3 and 7
draw 3.8 to 4.6 uW.

### Sleep current and comparator

| row | limit | corner | figure | result | netlist |
|---|---|---|---|---|---|
| analog rail sleep current (`sleep_current`) | at most 50 nA at 70 C, fast corner | ff_hot | 0.17 nA | met | extracted core |
| comparator offset sigma before trim (`offset_sigma`) | at most 10 mV | tt, 30 mismatch samples | 5.73 mV | met | schematic latch |

The sleep current is the mean VDDA current over the last 5 us of a 30 us transient after enable
falls. The trim moves `vc`, not the latch's offset.

### Role change

| row | limit | corner | figure | result | netlist |
|---|---|---|---|---|---|
| least gap between conflicting switches (`roles_gap`, project row) | more than 0 ns | tt | 1.40 ns | met | extracted core |
| | | ss_cold | 2.62 ns | met | extracted core |
| | | ff_hot | 0.86 ns | met | extracted core |

The `roles` bench runs one role change from preset and two between the holds and prints each
gap from one switch of a conflicting pair passing 0.3 V from the rail that turns it on to the
other passing it the other way. At every corner the least gap is the one from a preset switch
opening to the track switch closing, at the first role change.

### Map

The map rows are judged at the twelve points on the loop map measured on the extracted core.
Each point's figures are in the first table under Map.

| row | limit | figure over the 12 points | result | netlist |
|---|---|---|---|---|
| cliff slope (`map_slope`) | at least 1.5 | 1.66 to 3.59 | met | extracted core |
| fixed point inside the cliff (`map_fixed_point`) | at least 0 mV | 20.4 to 70.4 mV | met | extracted core |
| hold range mapped into itself (`map_range`) | at least 0 mV | -1.0 to 92.5 mV, missed at ss_cold 0 C 0.55 V | not met | extracted core |
| no cycle of period 8 or less (`map_no_short_period`, project row) | none | cycles of period 1 to 5 at 9 of the 12 points | not met | extracted core |
| entropy of the sliced bits (`map_entropy`, project row) | at least 0.5 bit | 0.00 to 0.99 bit, missed at 3 points | not met | extracted core |
| settling of y (`map_settle`, project row) | at most 5 mV | 0.3 to 3.5 mV | met | extracted core |
| loop gain on y (`map_loop_gain`, project row) | at least 1.75 | 1.77 to 1.84 | met | extracted core |
| share of the old x kept on x (`map_x_share`, project row) | at most 0.10 | 0.040 to 0.058 | met | extracted core |
| drawn core's cliff slope (`core_map_slope`, `chaos_core`) | at least 1.5 | 1.66 to 3.59 | met | extracted core |

### Model

| row | limit | corner | figure | result | netlist |
|---|---|---|---|---|---|
| model curve against the extracted sweep (`model_rms`) | at most 10 mV RMS over 33 points | tt | 1.97 mV | met | model and extracted core |
| | | ss_cold | 1.64 mV | met | model and extracted core |
| | | ff_hot | 2.67 mV | met | model and extracted core |
| most-common-value min-entropy, 10^6 bits (`min_entropy`, stretch) | at least 0.9 bit per bit | tt | 0.781 bit | not met | model |
| | | ss_cold | 0.000 bit | not met | model |
| | | ff_hot | 0.322 bit | not met | model |
| lag-1 autocorrelation magnitude, 10^6 bits (`lag1_autocorrelation`, stretch) | at most 0.05 | tt | 0.202 | not met | model |
| | | ss_cold | 0.667 | not met | model |
| | | ff_hot | 0.252 | not met | model |

The model bench also prints the Markov estimate of the same bits: 0.756 bit at tt, 0.000 at
ss_cold and 0.418 at ff_hot. Stretch rows are printed and gate nothing.

### Logic

| row | limit | figure | result | netlist |
|---|---|---|---|---|
| logic testbench (`logic_bench`) | no failed check | 0 failures in 72 cases, one listed miss | met | RTL and model, Icarus |
| reset test (`logic_reset`) | no unknown output | 0 unknown outputs | met | RTL, Icarus |
| routing violations, stock flow (`flow_drc`) | none | 0 | met | routed sky130hd netlist |
| worst setup slack, 5% derate (`flow_setup`) | at least 0 ns | 49.40 ns slow (ss, 100 C, 1.60 V), 49.76 ns fast (ff, -40 C, 1.95 V) | met | routed sky130hd netlist |
| worst hold slack, 5% derate (`flow_hold`) | at least 0 ns | 0.682 ns slow, 0.208 ns fast | met | routed sky130hd netlist |

The `flow` bench runs the stock OpenROAD flow on sky130hd, which placed the logic in 5610 um^2
at 35% utilisation in 129 s. The worst setup slack is set by the 50 ns bound given to the
asynchronous `enable`.

The logic testbench runs 54 cases on bit sequences of its own and, each map in its own
simulation, 18 around the map model (an ideal tent map, the circuit's tt map, a locked map, a
map below vref and q tied either way). No case failed and no output was unknown. The listed miss
is the cycle of period 3 with one noisy point (`noisy_cycle_3`, section Health test). The slowest
enable to ready in the testbench is 73 clocks (36.5 us).

### Drawn core

| check | requirement | result | run |
|---|---|---|---|
| DRC | zero errors | no violation; density and antenna rules were not run | reference, `chaos_core` |
| LVS | match | 254 devices and 18 ports match | reference, `chaos_core` |
| extraction | | 1056 fF of wiring capacitance; wire resistance is not extracted | reference, `chaos_core` |

## Map

The map curve g(x) = 2 y(x) + vshift is the next held value against x from a DC sweep of the core
in 1 mV steps, with the ladder's taps and the latch on y. The loop does not follow it exactly.
Charge shared with x, the stack's own gain error, the coupling of y into x through M1's gate, the
pedestal and the settling all act within one clock, so the map rows judge the loop map, which is
the DC shape corrected to a one-step transient of the core from 17 preset levels. A least-squares
fit of the one-step points as x' = G y + a x + c gives the loop's gain on y (G, `loop_gain`) and
the share of its old value that x keeps (a, `x_share`). On the redrawn core G is 1.77 to 1.84 and
a is 0.040 to 0.058 at the 12 points, and c (`lift_v`) is 0.126 to 0.157 V.

Figure 1 shows the curves at the three process corners, and Figure 2 the one-step points over
the DC curve at tt. The gap between them is what the loop loses within one clock to the charge
shared with x and to the stack's parasitics.

![Map curves of the redrawn core at the three process corners](map_curves.png)

Figure 1. Map curves of the redrawn core: the DC curve g(x) and the extracted loop map at the 33
points from the mapdc runs at tt 0 C 0.55 V, ss_cold 0 C 0.55 V and ff_hot 70 C 0.65 V, and the
model's loop map at the same points from the model runs at each corner's own point (tt at 27 C
0.60 V, so its model points sit on a slightly different curve from the tt sweep drawn), with the
line x' = x. From the reference run, drawn by `make plots`.

![One clock of the loop of the redrawn core against the DC curve at tt](map_orbit.png)

Figure 2. One clock of the loop of the redrawn core at tt 0 C 0.55 V, as x_next against x_start
from the one-step transient, over the DC curve of the same run. From the reference run's mapdc
run at that point, drawn by `make plots`.

The judged figures at each point, at the code of each process corner:

| corner | temperature | vdda | code | slope | fixed margin (mV) | range margin (mV) | shortest cycle | entropy (bit) | settling (mV) | loop gain | x share | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | at least 1.5 | at least 0 | at least 0 | none | at least 0.5 | at most 5 | at least 1.75 | at most 0.10 | |
| tt | 0 C | 0.55 V | 13 | 2.67 | 53.6 | 76.3 | none | 0.58 | 1.3 | 1.81 | 0.046 | none |
| tt | 0 C | 0.65 V | 13 | 3.51 | 59.3 | 38.8 | 4 | 0.99 | 0.6 | 1.80 | 0.047 | short period |
| tt | 70 C | 0.55 V | 13 | 2.77 | 66.8 | 46.2 | 3 | 0.59 | 0.7 | 1.78 | 0.045 | short period |
| tt | 70 C | 0.65 V | 13 | 2.95 | 50.5 | 92.5 | 3 | 0.50 | 0.5 | 1.80 | 0.050 | short period |
| ss_cold | 0 C | 0.55 V | 15 | 1.66 | 20.4 | -1.0 | 1 | 0.00 | 3.5 | 1.84 | 0.044 | range, short period, entropy |
| ss_cold | 0 C | 0.65 V | 15 | 3.59 | 64.5 | 13.0 | 4 | 0.94 | 2.1 | 1.82 | 0.042 | short period |
| ss_cold | 70 C | 0.55 V | 15 | 2.75 | 70.4 | 33.2 | none | 0.49 | 2.8 | 1.81 | 0.040 | entropy |
| ss_cold | 70 C | 0.65 V | 15 | 3.14 | 58.8 | 66.6 | 3 | 0.62 | 1.4 | 1.81 | 0.043 | short period |
| ff_hot | 0 C | 0.55 V | 8 | 2.84 | 52.0 | 65.4 | 5 | 0.68 | 0.6 | 1.79 | 0.053 | short period |
| ff_hot | 0 C | 0.65 V | 8 | 3.46 | 53.7 | 62.3 | 4 | 0.67 | 0.7 | 1.78 | 0.054 | short period |
| ff_hot | 70 C | 0.55 V | 8 | 2.71 | 61.0 | 69.0 | 3 | 0.50 | 0.3 | 1.77 | 0.052 | short period |
| ff_hot | 70 C | 0.65 V | 8 | 2.94 | 44.6 | 49.1 | none | 0.38 | 0.3 | 1.78 | 0.058 | entropy |

The diagnostic figures of the same runs, which gate nothing:

| corner | temperature | vdda | Lyapunov exponent (bit) | chaos margin (mV) | ones fraction | lag-1 | rising branch slope | lift (V) | orbit current (uA) | hold noise on x, estimate (mV rms) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.55 V | 0.59 | 13 | 0.44 | -0.36 | 1.23 | 0.139 | 2.04 | 0.67 |
| tt | 0 C | 0.65 V | -0.01 | 40 | 0.50 | 0.00 | 1.17 | 0.152 | 7.09 | 0.58 |
| tt | 70 C | 0.55 V | 0.22 | 55 | 0.50 | -0.33 | 1.13 | 0.133 | 4.11 | 0.61 |
| tt | 70 C | 0.65 V | -0.03 | 19 | 0.33 | -0.50 | 0.94 | 0.134 | 7.18 | 0.67 |
| ss_cold | 0 C | 0.55 V | -1.43 | -26 | 0.00 | no value | 1.04 | 0.132 | 1.26 | 1.41 |
| ss_cold | 0 C | 0.65 V | 0.63 | 81 | 0.52 | -0.03 | 1.26 | 0.157 | 4.93 | 0.57 |
| ss_cold | 70 C | 0.55 V | 0.56 | -13 | 0.53 | -0.43 | 1.24 | 0.135 | 2.72 | 0.60 |
| ss_cold | 70 C | 0.65 V | 0.54 | 59 | 0.40 | -0.33 | 1.01 | 0.142 | 5.70 | 0.68 |
| ff_hot | 0 C | 0.55 V | 0.71 | 22 | 0.38 | -0.09 | 1.23 | 0.135 | 2.73 | 0.57 |
| ff_hot | 0 C | 0.65 V | 0.66 | 15 | 0.37 | -0.09 | 1.14 | 0.145 | 6.77 | 0.58 |
| ff_hot | 70 C | 0.55 V | -0.13 | 24 | 0.33 | -0.50 | 1.06 | 0.128 | 5.08 | 0.61 |
| ff_hot | 70 C | 0.65 V | 0.54 | -6 | 0.23 | -0.30 | 0.93 | 0.126 | 7.07 | 0.67 |

Both tables come from the mapdc runs of the reference run. At ss_cold 0 C 0.55 V the loop map
has a stable fixed point just below `vref`, so every bit reads 0 and the lag-1 figure has no
value. The whole circuit at ss_cold settles there too (section Whole circuit). At tt 70 C 0.65 V
and ff_hot 70 C 0.55 V the Lyapunov exponent is below zero and the entropy of 0.50 bit comes
from a cycle of period 3 that the hold noise dithers, which the cycle search finds. The figures
are defined as follows:

| figure | definition |
|---|---|
| slope | magnitude of the cliff's slope in a three-segment fit (flat top, cliff, rising branch) of the loop map |
| fixed margin | distance from the fixed point x* = g(x*) to the nearer end of the cliff, negative outside it |
| range margin | the least of m - x_flat, M - g(M) and g(M) - x*, where m is the map's lowest value, M = g(m) and x_flat the end of the flat top |
| shortest cycle | the shortest cycle of period 8 or less that the loop map reaches without noise from 33 starts, at the operating point and at offsets across the chaos margin |
| entropy | the lesser of the SP 800-90B most-common-value and Markov estimates of the bits that `vref` gives along 10^5 iterations of the loop map with the hold noise estimate |
| settling | y against its DC value at the end of the track, on the loop's largest steps (from the vertex to m and back), the worst step |
| loop gain, x share, lift | G, a and c of the least-squares fit x' = G y + a x + c to the one-step points |
| Lyapunov exponent | mean of log2 of the loop map's slope magnitude along the same orbit |
| chaos margin | the largest offset of the loop map that keeps the entropy at 0.5 bit or more, negative when the operating point itself is below |
| orbit current | the map cell's VDDA current, weighted over the orbit |

## Trim

The trim pins pick one of taps 5 to 20 of the ladder (code 0 picks tap 5 and code 15 tap 20)
for the gate of the replica, so `vc` sets M3's current to what M2 carries at that tap, and the
cliff of the map sits at the tap voltage. One code is stated for each process corner in
`benches/trim.sp`. The codes were chosen on the schematic core with the layout's wire loads, as
the code whose map meets the most map rows at the corner's four points.

| process corner | code | t3 t2 t1 t0 | replica tap |
|---|---|---|---|
| ss (ss_cold) | 15 | 1 1 1 1 | 20 |
| tt (tt) | 13 | 1 1 0 1 | 18 |
| ff (ff_hot) | 8 | 1 0 0 0 | 13 |

The code must be the one for the die's process corner. The typical code fails on a fast die: in
a run outside CI at ff_hot with code 13 the loop locks, `fail` rises and `ready` never rises.

`make sweep-trim` has not been run on the redrawn core, so the sweep in `doc/trim-sweep.md` is
that of the first drawn core, whose ladder and holds differ, and it says nothing of the codes
above.

## Health test

The logic tests the bits after NIST SP 800-90B, section 4.4. Its cutoffs are derived from a
stated min-entropy H per bit and a false-alarm rate alpha = 2^-20.

| test | rule | cutoff |
|---|---|---|
| repetition count | fails when a run of equal decisions reaches the cutoff | 1 + ceil(20 / H) = 41 |
| adaptive proportion | fails when, in a 64-bit window, the first decision's value occurs cutoff times | 1 + CRITBINOM(64, 2^-H, 1 - alpha) = 61 |
| lag p, for p = 1 to 8 | fails when the run of consecutive decisions with b[n] = b[n - p] reaches the cutoff | 41, the repetition count's |

H = 0.5 bit per bit, the floor of the rule that restates it. H is the lesser of the
most-common-value and Markov estimates of the model's 10^6 bits at the worst corner, held
between 0.5 and 0.8, since below 0.5 the tests go blind (at H = 0.32 both cutoffs reach 64). The
cutoffs and the figures below come from `tclsh tools/cutoffs.tcl 0.5`.

The repetition-count and adaptive-proportion tests both pass a 1010 lock, which is the way a
chaotic map fails, so each lag also keeps a repetition count of its own. The start-up test
judges the first 64 decisions before `ready` rises. The standard asks for 1024, and 64 is used
because of the 40 us budget from `enable` to `ready`. After `ready` every test runs on every bit,
and the adaptive proportion on consecutive 64-bit windows.

| case | figure |
|---|---|
| stuck source, detected within | 41 decisions |
| source with p(1) = 0.9, start-up window failed with probability | 0.119 (0.045 by the repetition count alone, 0.102 by the adaptive proportion alone) |
| source with p(1) = 0.9, caught online after ready within, on average | 7.0 windows of 64 |
| repetition count and adaptive proportion, false alarms of a source at H = 0.5, per wake | 6.0e-6 |
| lag 2, false alarms of a source at H = 0.5 (flip probability 0.707), per wake | 3.5e-6 |
| lags 1 to 8 together, false alarms of a source at H = 0.5, per wake | at most 1.6e-5 |
| every lag, false alarms online, per decision | at most 2.0e-7 |
| lock of period p caught by the start-up test | if it starts before decision 25 - p (decisions counted from 0) |
| lock of period p that starts later, locked bits out before fail | at most 40 + p |

A lock that starts within the start-up window fails within 41 + p decisions of its start. The
logic testbench checks each of these reaches with a source that locks after ten random
decisions, and one that locks just after each boundary. A cycle of period 3 with one noisy point
in each cycle breaks every lag's run before it reaches 41 and passes every test; the logic
testbench keeps it as a listed miss, and it stands in `signoff/pending` (`noisy_cycle`).

H is the lesser of the SP 800-90B most-common-value and Markov estimates (sections 6.3.1 and
6.3.3). That pair of estimators gives an upper bound on a full SP 800-90B non-IID assessment,
which the project does not run, and for correlated bits such as these a full assessment can read
well below it. Keys must therefore pass through a conditioner sized from such an assessment.

## Model

`model/alfin_map.sv` is a real-number map of the loop, one step a clock:

    y_held = g(x) + r (y_start - g(x)) + e0
    x'     = G y_held + a x + c + p (y_held - y_mid)^2 + k (y_end - y_start) + n

g is the map cell's DC curve y(x), piecewise linear between knots placed wherever a chord between
two knots would miss the sweep by more than 1 mV, so the rounded vertex gets as many as it needs.
G is the stacked hold's gain, a the share of its old value that x keeps, c the lift with the
pedestal's constant part, p the pedestal's curvature in y, k the coupling of y into x through
M1's gate while the other hold tracks, r the residual of first-order settling over one track
from the value y_start that the tracking hold brings back, e0 the sampling pedestal on y, and n
the hold noise, whose sigma is the `.noise` estimate on the core (an estimate). The slicer
decides y against vref plus an offset, zero in the bench.

The `model` bench (`tools/model.tcl`) runs the map deck on the extracted core at each corner's
own supply and temperature. Its one-step transient starts from 25 preset levels, from -0.04 V
to 0.92 VDDA, so that the loop map is measured across the sweep rather than across the orbit
alone. g is fitted to the DC sweep, r and e0 to the tracking steps, and G, a, c, p and k to the
one-step points by least squares. The model's loop map is then compared with the extracted loop
map at the 33 points of the map rows (`rms_mv`), and the model is iterated 10^6 times from a
fixed seed with the logic's switch sequence.

The figures below are from the model bench of the reference run at each corner.

| corner | G | a | c (V) | k | r | knots | noise (mV, estimate) | model against loop map, 33 points (mV RMS) | against the one-step points (mV RMS) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.60 V | 1.794 | 0.068 | 0.126 | 0.028 | 0.0003 | 34 | 0.59 | 1.97 | 0.63 |
| ss_cold, 0 C, 0.55 V | 1.800 | 0.067 | 0.130 | 0.042 | 0.0146 | 29 | 1.41 | 1.64 | 1.59 |
| ff_hot, 70 C, 0.65 V | 1.765 | 0.078 | 0.116 | 0.032 | 0.0003 | 33 | 0.67 | 2.67 | 0.99 |

`model_rms` is met at every corner. The model's a is larger than the mapdc bench's x share at
the 12 points (0.040 to 0.058), since the model's fit also carries the pedestal's curvature and
the coupling through M1's gate. At ss_cold the settling residual is fifty times that of the
other corners and the noise estimate twice theirs.

The model's bits, 10^6 iterations from seed 1, and the whole circuit's 128 bits at tt from each
seed:

| figure | model, tt | model, ss_cold | model, ff_hot | whole circuit, tt, seed 0 V | seed 0.45 V |
|---|---|---|---|---|---|
| ones fraction | 0.419 | 0.000 | 0.201 | 0.367 | 0.398 |
| lag-1 autocorrelation | -0.202 | 0.667 | -0.252 | | |
| most-common-value estimate (bit) | 0.781 | 0.000 | 0.322 | | |
| Markov estimate (bit) | 0.756 | 0.000 | 0.418 | | |
| cycles of period 8 or less | | | | none | none |

At tt the model's bits carry 0.76 bit in the lesser estimate, and their ones fraction lies near
the whole circuit's. At ss_cold the model, like the whole circuit, settles onto the fixed point
below `vref`, and every bit after its first three reads 0. At ff_hot it spends four clocks in
five below `vref`, as the whole circuit's 0.156 and 0.141 ones fractions do. The whole
circuit's devices are silent in transient, so its bits follow the map without noise, while the
model's carry the `.noise` estimate.

## Layout

![Layout of the drawn core](chaos_core_layout.png)

Figure 3. The drawn core, 218.50 x 107.10 um as `make layout` prints it in the reference run,
drawn by `layout/plot.py` from the GDS that `layout/chaos_core.tcl` writes. The image is
committed with the script that draws it. The four hold units are the inner four of the
capacitor array, and every switch of both holds is placed in one row under the upper half of
the array, next to its centre, with the two select gates straddling the centre line. x rises
from the select gates to m4 and runs alone down the array's vertical gap to M1 and M2, which sit
in a row of their own just below the array. The drivers of each hold, with their interlocks, are
placed beside the array, one hold on each side.

The layout is drawn around x and the stack's middle nodes, whose capacitance sets the loop's
gain. The reference run's `make layout` extracts the core with Magic at the typical and the low
wiring capacitance and prints these wiring loads. A plate node's load leaves out its own unit's
other plate, whose capacitance only adds to the unit, and for the middle nodes the node across
the stacking switch. Hold b's figures are within 0.1 fF of hold a's.

| node | typical total (fF) | typical load (fF) | low total (fF) | low load (fF) |
|---|---|---|---|---|
| x | 6.27 | 6.27 | 4.92 | 4.92 |
| y | 49.89 | 49.89 | 40.40 | 40.40 |
| u1's top plate (`top1`) | 16.14 | 4.11 | 11.60 | 3.31 |
| u2's bottom plate (`bottom2`) | 18.29 | 6.49 | 13.41 | 5.28 |
| u2's top plate (`top2`) | 15.49 | 3.09 | 11.01 | 2.48 |

The devices' own junctions and gates come on top of the wiring and are not in this table. Wire
resistance is not extracted.

## Crossings

The specification's corners pair the slow process with low supply and cold, and the fast process
with high supply and heat. The table below is from `make crossings` on the first drawn core
(7 um hold units, about 100 fF, and the earlier ladder, `doc/crossings.md`), and was not rerun
on the redrawn core. The shortest bench of each block and the whole circuit were run once,
outside CI, at the eight crossings (32 of 32 runs). The offset there is one run without mismatch
and is not judged.

| crossing | map entropy (bit) | other map rows missed | whole circuit | sleep (nA) | offset, one run (mV) |
|---|---|---|---|---|---|
| ss, 0.65 V, 70 C | 0.17 | none | 128 bits from both seeds, ones 0.438 and 0.445, 3.66 and 3.67 uW | 10.5 | 1.38 |
| ff, 0.55 V, 0 C | 0.15 | range (-6.9 mV) | one seed takes 64 bits | 1.55 | 1.55 |
| tt, 0.60 V, 0 C | 0.33 | none | 128 bits from both seeds, ones 0.383 and 0.398, 2.36 and 2.38 uW | 4.69 | 1.55 |
| tt, 0.60 V, 70 C | 0.07 | settling has no value | ready never rises (shown as ngspice failing) | 4.54 | 2.07 |
| sf, 0.60 V, 27 C | 0.17 | none | one seed takes 64 bits | 5.06 | 2.41 |
| fs, 0.60 V, 27 C | 0.32 | range (-12.0 mV) | ready never rises (shown as ngspice failing) | 4.00 | 0.86 |
| ss, 0.55 V, 0 C, res and cap low | 0.01 | slope (1.43), range (-55.3 mV), period 4, settling (15.9 mV) | one seed takes 64 bits | 1.70 | 0.69 |
| ff, 0.65 V, 70 C, res and cap high | 0.23 | none | 128 bits from both seeds, ones 0.438 and 0.445, 3.13 and 3.16 uW | 11.06 | 2.41 |

On that core the sleep current and the latch held at every crossing, and the map's entropy was
missed at all eight, as at its corners. The crossings of the redrawn core are listed under Not
met.

## Changes from the source technique

The source is the multiple-slope nonlinear transfer cell of M. Sachdev, "An Insightful
Methodology for CMOS Logic and Analog Circuit Design with 500 mV Supply Voltage", section 4.4.

| change | reason |
|---|---|
| Bulk nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um and 0.55 to 0.65 V replace the double-gate devices at 0.5 V. | Body effect on the follower and the slow corner leave too little headroom at 0.5 V. |
| A clocked ping-pong pair of track-and-holds replaces the continuous feedback loop, one iteration per clock. The roles swap on the falling edge, each hold tracks y for a whole clock, and interlocks in the holds' drivers order the role change. | The map is iterated once per clock, so each held value can be sliced into one bit and the bit rate is set by the clock. The whole-clock track lets units of about 240 fF settle through the 200 kohm load, and the interlocks keep conflicting switches from conducting together at every corner. |
| Each hold stacks its two sampled units on a small lift (`vshift`), for a loop gain of two by design (1.77 to 1.84 on the redrawn core). | The bulk follower's slope is 0.2 to 0.5, under which the map's rising branch contracts and the bits carry under half a bit. The lift keeps the orbit off the flat top that the follower's threshold drop would leave it on. |
| M2 is degenerated by 20 kohm and capped past the vertex by a limiter, and M1's body is tied to its source in an isolated p-well. | The cliff's slope is set by design rather than by intrinsic gain, so it is wide and its current is bounded, and the follower's slope is not divided by the body factor. |
| A 200 kohm res_high_po pull-up sits beside the pMOS load. | y must settle within 5 mV by the end of the track at ss_cold on the steps where M2 is off. |
| `vc` comes from a replica of M2 and M3 on a trimmed res_high_po tap referenced to an lvt diode. | The load's threshold drifts over temperature by more than the chaotic window, and the replica places the cliff at the tap whatever the process and temperature. |
| nfet_01v8 footers, still driven from 1.8 V, replace the specified pfet_01v8 sleep header. | At Vsg = 0.55 V a pfet_01v8 sits about 0.29 V below its threshold at ss_cold and conducts only 20 to 200 pA a square, so neither the map nor the ladder could run. |
| The select switch of each hold is an nfet_01v8 and pfet_01v8 gate rather than an nfet_01v8 alone. | x spans 0 to 2 VDDA + vshift, about 1.4 V, which an nfet_01v8 cannot pass with 1.62 V of gate drive. |
| Both holds track the `vstart` tap during settle. | The top of x is a trap. Past the rising branch's unstable fixed point x settles near 2 VDDA + vshift, where every bit reads 1, and a wake with both holds at 0 V can reach it within a few clocks. |
| One comparator bit per iteration replaces the IEEE-754 readout, and the health test, `ready` and `fail` are added. | The IP delivers one health-checked bit a clock to the radio, and no bit may leave before `ready`. |

## Not met

These are the rows and items that the reference run shows failing or without a value. All but
`function_mismatch_cycles` stand in `signoff/pending`, which CI prints.

| item | state in the reference run |
|---|---|
| `ready_time`, `fail_low`, `no_early_bits`, `short_cycles` | met at tt's and ff_hot's own points alone; no value at ss_cold, where the loop settles within the start-up test onto a fixed point just below `vref`, every decision reads 0, fail rises and ready never rises; in runs outside CI the loop locks and fail rises at tt 0 C 0.65 V, tt 70 C 0.65 V and ff 70 C 0.55 V, and ready never rises at the last two |
| `ones_fraction` | 0.367 and 0.398 at tt's own point; 0.156 and 0.141 at ff_hot's, where the orbit spends most clocks below `vref`; no value at ss_cold, as for `ready_time`; in runs outside CI no 128 bits at the three points where the loop locks, and too few ones at tt 0 C 0.55 V and at ff 0 C |
| `function_mismatch_ones` | 12 of the 16 seeds give 0.352 to 0.484; samples 1 and 5 lock into a cycle of period 4 from both seeds and give no value |
| `function_mismatch_cycles` | no short cycle in the 128 bits of samples 2, 3, 4, 6, 7 and 8; no value at samples 1 and 5, as for `function_mismatch_ones`. This row is not in `signoff/pending`, so the run of `alfin_chaos` ends SIGNOFF FAIL rather than open |
| `map_range` | -1.0 mV at ss_cold 0 C 0.55 V, met at the other 11 points |
| `map_no_short_period` | cycles of period 1 to 5 at 9 of the 12 points |
| `map_entropy` | 0.00 to 0.99 bit, under 0.5 at 3 points: ss_cold 0 C 0.55 V (0.00), ss_cold 70 C 0.55 V (0.49) and ff_hot 70 C 0.65 V (0.38) |
| health test entropy | the model's bits give 0.756 bit in the Markov estimate at tt but 0 at ss_cold, so H is held at its floor of 0.5 |
| stretch rows `min_entropy`, `lag1_autocorrelation` | printed and gating nothing; the model's most-common-value estimate is 0 to 0.781 bit and its lag-1 magnitude 0.202 to 0.667 at the three corners |
| crossings | not run on the redrawn core, its holds and its ladder; the table under Crossings is the first drawn core's, and the whole circuit's known failures away from the corners' own points stand in the rows above |
| trim sweep | not run on the redrawn core, whose codes were chosen on its schematic with the layout's wire loads |
| cycle of period 3 with one noisy point | passes every test of the health test, a listed miss in the logic testbench (`noisy_cycle_3`) |
| CI time | the reference run's `make test` took about 59 minutes, against the 30 minutes aimed at on 8 cores |

The map rows and the whole circuit at ss_cold share one cause: at 0 C and 0.55 V the loop map at
code 15 has a stable fixed point, where the cycle search finds a period of 1 and the range margin
is just below zero. The design notes (section The map on the redrawn core) give the attempts
on the map of the redrawn core.
