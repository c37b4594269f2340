# alfin-chaos datasheet

alfin-chaos is a chaotic-map random bit source for SKY130, built for the duty-cycled radio of a
sensor node that draws nonces and link keys from it at each wake. A three-slope transfer cell,
the map cell, is closed in a loop through a ping-pong pair of track-and-holds, so the held
voltage iterates a chaotic map once per cycle of a 2 MHz clock. A PMOS-input StrongARM latch
slices each held value against a fixed reference into one bit. A SystemVerilog start-up and
online health test releases the bits with `ready` once its start-up test has passed, and raises
`fail` on a stuck or biased source. The IP runs from a 0.55 to 0.65 V analog rail and a 1.62 to
1.98 V logic rail over 0 to 70 C.

The IP does not yet meet its specification. On the drawn core the map gives at most 0.35 bit a
bit at the corners' own points, and its bits mostly alternate (lag-1 autocorrelation of -0.5 to
-1.0). The 0.49 to 0.50 bit at the three points at 0 C and 0.65 V comes from a cycle of period
3 that the hold noise dithers. The loop's gain on y is about 1.25 on the drawn core, where the
map needs about 1.75, and the design notes (section Missed limits and rows) give the cause,
nine attempts and the next step. The whole circuit meets its rows at tt but not at ss_cold,
ff_hot or over mismatch. The model of the map follows the drawn core within 4 to 8 mV and gives
bits of 0.01 to 0.33 bit in the Markov estimate, so the health test runs at its floor of
H = 0.5. Each open row is listed under Not met.

Unless a table names another run, every electrical figure in this datasheet comes from the
`.ci/run` of revision ce0f68b on a clean clone with an empty HOME, called the reference run
below. It ended SIGNOFF OPEN for `alfin_chaos` (9 of 24 rows met) and SIGNOFF PASS for
`chaos_core`, and its `make test` took 1365 s on 8 cores. In that run the drawn core (the map
cell and both holds) is simulated from its extracted netlist in every bench that contains it,
and the bias ladder and the latch from their schematics. ngspice devices are silent in
transient, so every noise figure is an estimate from `.noise` and is labelled as such. The
`.ci/run` of revision 581f4a1 on a clean clone with an empty HOME, called the CI run below, gave
the same figure as the reference run for every row that both judged, and adds the model, flow
and logic rows.

## Blocks

| block | contents | netlist in the reference run |
|---|---|---|
| map cell (`map_cell`) | M2 (nfet_01v8_lvt 2/0.35) pulls y down through 20 kohm of res_high_po and an lvt limiter that carries ten times M3's current. M1 (nfet_01v8_lvt 2/0.35, body on its source in an isolated p-well) follows x onto y past the vertex. The load is M3 (pfet_01v8_lvt 4/0.35, gate `vc`) beside a 200 kohm res_high_po pull-up. An nfet_01v8 footer is gated by `wake`. | extracted, in the drawn core |
| hold pair (`th_pair`) | Two holds, each of two 10 um cap_mim_m3_1 units (about 208 fF each at typical). Both units track y in parallel and, when the hold drives x, are stacked on the `vshift` tap, so x is about 2y + vshift less the charge shared with x. nfet_01v8 track switches with half-size dummies, preset switches to `vstart`, an nfet and pfet select gate, and break-before-make bottom-plate drivers on DVDD. | extracted, in the drawn core |
| latch (`latch`) | PMOS-input StrongARM on DVDD with pfet_01v8 5/1 inputs. Both inputs are sampled onto equal 50 fF capacitors before the tail turns on, so the kickback stays off y. It fires 2.8 ns after `lclk` rises at tt. | schematic |
| bias ladder (`vc_ladder`) | A string of 21 units of 25 kohm res_high_po from VDDA to an lvt diode. The trim tree picks one of taps 5 to 20 for a replica of M2 and M3, which sets `vc` so that M3 carries what M2 carries at that tap. A divider from the diode gives `vshift`, `vstart` and `vref` at 0.30, 0.65 and 0.85 of the diode voltage. nfet_01v8 footer. | schematic |
| logic (`alfin_logic`) | Enable synchroniser, settle sequencer, ping-pong switch phases, start-up and online health test. | RTL, through d_cosim under Icarus in the whole-circuit runs |

The drawn core (`chaos_core`) is the map cell and the hold pair. It measures 122.38 x 73.10 um
(8946 um^2). The four hold units sit at the centre of a 4 x 4 array of MIM units in common
centroid (A B / B A), and the outer twelve are dummies tied to vss.

## Pins

The pins of the IP are these:

| pin | direction | level | function |
|---|---|---|---|
| `vdda` | supply | 0.55 to 0.65 V | analog rail of the map cell and the ladder |
| `dvdd` | supply | 1.62 to 1.98 V | logic rail of the latch, the switch drivers, the footers' gates and the logic |
| `vss` | ground | | |
| `enable` | in | DVDD | asynchronous wake, low for sleep |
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
| `trk_a`, `trk_b` | in | the hold tracks y, `!clk` while it is the destination |
| `sel_a`, `sel_b` | in | the hold drives x, `!clk` while it is the source |
| `lift_a`, `lift_b` | in | the hold's bottom plate on `vshift`, registered on the falling edge |
| `preset` | in | both holds track `vstart` instead of y |
| `lclk` | in | latch clock, `clk` while awake |
| `q` | out | latch decision on y against `vref` |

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
| tt | tt | 0.60 V | 1.80 V | 27 C | typical | 11 |
| ss_cold | ss | 0.55 V | 1.62 V | 0 C | high | 14 |
| ff_hot | ff | 0.65 V | 1.98 V | 70 C | low | 4 |

One trim code serves each process corner over supply and temperature. The map rows are judged at
each corner's process, logic rail, res and cap and code at 0 and 70 C and at 0.55 and 0.65 V,
twelve points in all. The corners' own points are therefore ss_cold at 0 C and 0.55 V and ff_hot
at 70 C and 0.65 V. tt has no map run at its own 27 C and 0.60 V.

## Electrical characteristics

Each limit is the specification's. The netlist column says what was simulated: the extracted
core (with the ladder and the latch as schematics), a schematic, the RTL or the model. Where a
bench stopped at a corner, signoff recorded no value for the row there. The figures shown for
such a corner are those that the deck printed in its run folder before the bench stopped, and
the table says so.

### Whole circuit

Two runs at each corner, one from each seed: both holds at 0 V (seed 0 V) and hold A at 0.45 V
with hold B at 0.15 V (seed 0.45 V). Each figure is given as seed 0 V, seed 0.45 V.

| row | limit | corner | figure | result | netlist | run |
|---|---|---|---|---|---|---|
| enable to ready (`ready_time`) | at most 40 us | tt | 35.75 us, 35.75 us | met | extracted core | reference |
| | | ss_cold | 35.75 us, 35.75 us (no value in the report) | not met | extracted core | reference |
| | | ff_hot | 35.75 us, never rises | not met | extracted core | reference |
| fail low (`fail_low`) | fail never high | tt | 0, 0 | met | extracted core | reference |
| | | ss_cold | 1 (fail rises after 64 bits), 0 | not met | extracted core | reference |
| | | ff_hot | 0, no ready | not met | extracted core | reference |
| no bit before ready (`no_early_bits`) | none | tt | 0, 0 | met | extracted core | reference |
| | | ss_cold | 0, 0 (no value in the report) | not met | extracted core | reference |
| | | ff_hot | 0, no ready | not met | extracted core | reference |
| ones fraction of 128 bits (`ones_fraction`) | 0.35 to 0.65 | tt | 0.398, 0.375 | met | extracted core | reference |
| | | ss_cold | not counted, because the seed from 0 V gives 64 bits and the bench stops | not met | extracted core | reference |
| | | ff_hot | not counted, because ready never rises from the seed 0.45 V | not met | extracted core | reference |
| cycles of period 8 or less in 128 bits (`short_cycles`) | none | tt | none, none | met | extracted core | reference |
| | | ss_cold | not counted, as for the ones fraction | not met | extracted core | reference |
| | | ff_hot | not counted, as for the ones fraction | not met | extracted core | reference |
| main function at typical (`function_tt_ones`) | 0.35 to 0.65 | tt | 0.398, 0.375 | met | extracted core | reference |
| main function at typical (`function_tt_cycles`) | no cycle of period 8 or less | tt | none, none | met | extracted core | reference |
| analog rail power, running (`power`) | at most 4 uW at tt | tt | 2.60 uW, 2.56 uW | met | extracted core | reference |

The power row is judged at tt alone. The whole bench also printed 0.99 uW and 0.99 uW at ss_cold
and 3.65 uW at ff_hot from the seed 0 V, which are not judged.

### Whole circuit over mismatch

Eight mismatch samples at tt with the typical code, two seeds each (`function_mismatch_ones`,
limit 0.35 to 0.65 in every sample, and `function_mismatch_cycles`, no cycle of period 8 or less
in every sample). Both rows are not met, because samples 3 and 5 take no 128 bits.

| sample | ones fraction | cycles of period 8 or less | fail seen | power (uW) |
|---|---|---|---|---|
| 1 | 0.398, 0.414 | none, none | 0, 0 | 2.59, 2.60 |
| 2 | 0.375, 0.398 | none, none | 0, 0 | 2.48, 2.50 |
| 3 | not counted, because fail rises after 64 bits from the seed 0 V | not counted | 1, 1 | 2.88, 2.89 |
| 4 | 0.414, 0.406 | none, none | 1, 1 (after the 128 bits taken) | 2.77, 2.74 |
| 5 | ready never rises from either seed | not counted | | |
| 6 | 0.406, 0.406 | none, none | 0, 0 | 2.47, 2.50 |
| 7 | 0.453, 0.430 | none, none | 0, 0 | 2.67, 2.68 |
| 8 | 0.445, 0.438 | none, none | 0, 0 | 2.52, 2.51 |

The fail row is not judged over mismatch samples, so sample 4 meets both mismatch rows although
its health test failed on both seeds.

### Sleep current and comparator

| row | limit | corner | figure | result | netlist | run |
|---|---|---|---|---|---|---|
| analog rail sleep current (`sleep_current`) | at most 50 nA at 70 C, fast corner | ff_hot | 1.83 nA | met | extracted core | reference |
| comparator offset sigma before trim (`offset_sigma`) | at most 10 mV | tt, 30 mismatch samples | 5.91 mV | met | schematic latch | reference |

The sleep current is the mean VDDA current over the last 5 us of a 30 us transient after enable
falls. The trim moves `vc`, not the latch's offset.

### Map

The map rows are judged at the twelve points on the loop map measured on the extracted core.
Each point's figures are in the first table under Map.

| row | limit | figure over the 12 points | result | netlist | run |
|---|---|---|---|---|---|
| cliff slope (`map_slope`) | at least 1.5 | 1.82 to 2.70 | met | extracted core | reference |
| fixed point inside the cliff (`map_fixed_point`) | at least 0 mV | 67.6 to 90.2 mV | met | extracted core | reference |
| hold range mapped into itself (`map_range`) | at least 0 mV | -24.5 to 34.9 mV, missed at 5 points | not met | extracted core | reference |
| no cycle of period 8 or less (`map_no_short_period`, project row) | none | period 3 at 0 C 0.65 V on every corner, period 8 at ff_hot 70 C 0.55 V | not met | extracted core | reference |
| entropy of the sliced bits (`map_entropy`, project row) | at least 0.5 bit | 0.01 to 0.50 bit, missed at 10 points | not met | extracted core | reference |
| settling of y (`map_settle`, project row) | at most 5 mV | 0.1 to 18.4 mV, missed at ss_cold 0 C 0.55 V | not met | extracted core | reference |
| drawn core's cliff slope (`core_map_slope`, `chaos_core`) | at least 1.5 | 1.82 to 2.70 | met | extracted core | reference |

### Model

| row | limit | corner | figure | result | netlist | run |
|---|---|---|---|---|---|---|
| model curve against the extracted sweep (`model_rms`) | at most 10 mV RMS over 33 points | tt | 5.27 mV | met | model and extracted core | model runs, CI run |
| | | ss_cold | 4.18 mV | met | model and extracted core | model runs, CI run |
| | | ff_hot | 7.31 mV | met | model and extracted core | model runs, CI run |
| most-common-value min-entropy, 10^6 bits (`min_entropy`, stretch) | at least 0.9 bit per bit | tt | 0.787 bit | not met | model | model runs, CI run |
| | | ss_cold | 0.710 bit | not met | model | model runs, CI run |
| | | ff_hot | 0.994 bit | met, but the bits alternate | model | model runs, CI run |
| lag-1 autocorrelation magnitude, 10^6 bits (`lag1_autocorrelation`, stretch) | at most 0.05 | tt | 0.729 | not met | model | model runs, CI run |
| | | ss_cold | 0.639 | not met | model | model runs, CI run |
| | | ff_hot | 0.997 | not met | model | model runs, CI run |

The model runs are `signoff sim signoff/alfin_chaos.toml model --corner C` at each corner on
this revision, with the core extracted from its layout (section Model); the CI run gave the same
figures. Stretch rows are printed
and gate nothing.

### Logic

| row | limit | figure | result | netlist | run |
|---|---|---|---|---|---|
| logic testbench (`logic_bench`) | no failed check | 0 failures in 45 cases | met | RTL and model, Icarus | CI run |
| reset test (`logic_reset`) | no unknown output | 0 unknown outputs | met | RTL, Icarus | CI run |
| routing violations, stock flow (`flow_drc`) | none | 0 | met | routed sky130hd netlist | CI run |
| worst setup slack, 5% derate (`flow_setup`) | at least 0 ns | 49.70 ns slow (ss, 100 C, 1.60 V), 49.87 ns fast (ff, -40 C, 1.95 V) | met | routed sky130hd netlist | CI run |
| worst hold slack, 5% derate (`flow_hold`) | at least 0 ns | 0.713 ns slow, 0.219 ns fast | met | routed sky130hd netlist | CI run |

In the CI run (26 minutes 20 s on 8 cores) the `flow` bench runs the stock OpenROAD flow on sky130hd: 371 cells with
fillers and taps in 3113 um^2 at 40% utilisation, in about 90 s. The worst setup slack is set by
the 50 ns bound given to the asynchronous `enable`; register to register has about 245 ns. A
`make flow` by hand on the same revision gave 49.27 and 49.71 ns of setup slack and 0.731 and
0.226 ns of hold slack; the two runs differ in their environment and load, and the cause of the
difference was not looked into.

The logic testbench runs 27 cases on bit sequences of its own and 18 around the map model (an
ideal tent map, the circuit's tt map, a locked map, a map below vref and q tied either way), each
map in its own simulation, with no failure and no unknown output in the CI run.

### Drawn core

| check | requirement | result | run |
|---|---|---|---|
| DRC | zero errors | no violation; density and antenna rules were not run | reference, `chaos_core` |
| LVS | match | 110 devices and 16 ports match | reference, `chaos_core` |
| extraction | | 423.2 fF of wiring capacitance; wire resistance is not extracted | reference, `chaos_core` |

## Map

The map curve g(x) = 2 y(x) + vshift is the next held value against x from a DC sweep of the core
in 1 mV steps, with the ladder's taps and the latch on y. The loop does not follow it exactly.
Charge shared with x, the stack's own gain error, the coupling of y into x through M1's gate, the
pedestal and the settling all act within one clock, so the map rows judge the loop map, which is
the DC shape corrected to a one-step transient of the core from 17 preset levels. On the drawn
core that loop map is about x' = 1.25 y + 0.16 x at tt (design notes, section The drawn core
loses a sixth of the loop gain).

Figure 1 shows the curves at the three process corners, and Figure 2 the one-step points over
the DC curve at tt. The gap between them is what the loop loses within one clock to the charge
shared with x and to the stack's parasitics.

![Map curves at the three process corners](map_curves.png)

Figure 1. Map curves of the extracted core at each corner's own point (tt 27 C 0.60 V, ss_cold
0 C 0.55 V, ff_hot 70 C 0.65 V): the DC curve g(x), the extracted loop map at the 33 points and
the model's loop map at the same points, with the line x' = x. From the model runs of this
revision (section Model), drawn by `make plots`.

![One clock of the loop against the DC curve at tt](map_orbit.png)

Figure 2. One clock of the loop at tt 27 C 0.60 V, as x_next against x_start from the one-step
transient (25 points), over the DC curve of the same run. From the model run at tt of this
revision, drawn by `make plots`.

The judged figures at each point, at the code of each process corner:

| corner | temperature | vdda | code | slope | fixed margin (mV) | range margin (mV) | shortest cycle | entropy (bit) | settling (mV) | rows missed |
|---|---|---|---|---|---|---|---|---|---|---|
| limit | | | | at least 1.5 | at least 0 | at least 0 | none | at least 0.5 | at most 5 | |
| tt | 0 C | 0.55 V | 11 | 2.07 | 79.9 | 13.5 | none | 0.33 | 2.4 | entropy |
| tt | 0 C | 0.65 V | 11 | 2.53 | 74.7 | 17.3 | 3 | 0.50 | 0.1 | short period |
| tt | 70 C | 0.55 V | 11 | 1.91 | 87.6 | -15.2 | none | 0.01 | 0.2 | range, entropy |
| tt | 70 C | 0.65 V | 11 | 2.17 | 67.6 | 3.4 | none | 0.20 | 0.2 | entropy |
| ss_cold | 0 C | 0.55 V | 14 | 1.96 | 81.2 | 13.3 | none | 0.35 | 18.4 | entropy, settling |
| ss_cold | 0 C | 0.65 V | 14 | 2.70 | 77.0 | -4.7 | 3 | 0.50 | 0.4 | range, short period |
| ss_cold | 70 C | 0.55 V | 14 | 2.04 | 90.2 | -3.6 | none | 0.03 | 1.1 | range, entropy |
| ss_cold | 70 C | 0.65 V | 14 | 2.29 | 72.2 | 26.7 | none | 0.16 | 0.2 | entropy |
| ff_hot | 0 C | 0.55 V | 4 | 1.86 | 73.4 | -11.1 | none | 0.05 | 3.5 | range, entropy |
| ff_hot | 0 C | 0.65 V | 4 | 2.50 | 69.1 | 34.9 | 3 | 0.49 | 0.2 | short period, entropy |
| ff_hot | 70 C | 0.55 V | 4 | 1.82 | 83.2 | -24.5 | 8 | 0.01 | 0.2 | range, short period, entropy |
| ff_hot | 70 C | 0.65 V | 4 | 2.19 | 67.8 | 3.1 | none | 0.10 | 0.2 | entropy |

The diagnostic figures of the same runs, which gate nothing:

| corner | temperature | vdda | Lyapunov exponent (bit) | chaos margin (mV) | ones fraction | lag-1 | rising branch slope | orbit current (uA) | hold noise on x, estimate (mV rms) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 C | 0.55 V | 0.49 | -43 | 0.39 | -0.64 | 1.23 | 1.97 | 0.97 |
| tt | 0 C | 0.65 V | -1.19 | 4 | 0.33 | -0.50 | 1.13 | 5.55 | 0.96 |
| tt | 70 C | 0.55 V | 0.08 | -85 | 0.50 | -1.00 | 1.16 | 3.12 | 1.00 |
| tt | 70 C | 0.65 V | 0.50 | -30 | 0.56 | -0.77 | 0.99 | 5.08 | 1.09 |
| ss_cold | 0 C | 0.55 V | 0.49 | -21 | 0.38 | -0.62 | 1.22 | 1.44 | 1.18 |
| ss_cold | 0 C | 0.65 V | -0.41 | 27 | 0.33 | -0.50 | 1.17 | 5.17 | 0.96 |
| ss_cold | 70 C | 0.55 V | 0.35 | -57 | 0.49 | -0.97 | 1.21 | 2.58 | 0.99 |
| ss_cold | 70 C | 0.65 V | 0.48 | -37 | 0.47 | -0.80 | 1.02 | 4.80 | 1.10 |
| ff_hot | 0 C | 0.55 V | 0.31 | -200 | 0.48 | -0.94 | 1.16 | 2.04 | 1.09 |
| ff_hot | 0 C | 0.65 V | -0.39 | -3 | 0.34 | -0.51 | 1.12 | 5.03 | 0.92 |
| ff_hot | 70 C | 0.55 V | -0.09 | -200 | 0.50 | -1.00 | 1.13 | 3.24 | 0.99 |
| ff_hot | 70 C | 0.65 V | 0.44 | -81 | 0.53 | -0.88 | 1.02 | 4.81 | 1.04 |

Both tables come from the mapdc runs of the reference run. The table of map figures in the design
notes, from `make sweep-trim` at the same codes, gives the same values. The figures are defined
as follows:

| figure | definition |
|---|---|
| slope | magnitude of the cliff's slope in a three-segment fit (flat top, cliff, rising branch) of the loop map |
| fixed margin | distance from the fixed point x* = g(x*) to the nearer end of the cliff, negative outside it |
| range margin | the least of m - x_flat, M - g(M) and g(M) - x*, where m is the map's lowest value, M = g(m) and x_flat the end of the flat top |
| shortest cycle | the shortest cycle of period 8 or less that the loop map reaches without noise from 33 starts, at the operating point and at offsets across the chaos margin |
| entropy | the lesser of the SP 800-90B most-common-value and Markov estimates of the bits that `vref` gives along 10^5 iterations of the loop map with the hold noise estimate |
| settling | y against its DC value at the end of the 250 ns window, on the loop's largest steps (from the vertex to m and back), the worst step |
| Lyapunov exponent | mean of log2 of the loop map's slope magnitude along the same orbit |
| chaos margin | the largest offset of the loop map that keeps the entropy at 0.5 bit or more, negative when the operating point itself is below |
| orbit current | the map cell's VDDA current, weighted over the orbit |

## Trim

The trim pins pick one of taps 5 to 20 of the ladder (code 0 picks tap 5 and code 15 tap 20)
for the gate of the replica, so `vc` sets M3's current to what M2 carries at that tap, and the
cliff of the map sits at the tap voltage. One code is stated for each process corner in
`benches/trim.sp`, chosen from `make sweep-trim` as the code whose map is chaotic at the corner's
own supply and temperature with the most map rows met.

| process corner | code | t3 t2 t1 t0 | replica tap |
|---|---|---|---|
| ss (ss_cold) | 14 | 1 1 1 0 | 19 |
| tt (tt) | 11 | 1 0 1 1 | 16 |
| ff (ff_hot) | 4 | 0 1 0 0 | 9 |

`make sweep-trim` ran the mapdc bench at all 16 codes at every point on the extracted core
(`doc/trim-sweep.md`). No code meets every map row at any of the 12 points. The best entropy that
any code gives at each point:

| corner | 0 C, 0.55 V | 0 C, 0.65 V | 70 C, 0.55 V | 70 C, 0.65 V |
|---|---|---|---|---|
| tt | 0.54 bit at code 3 | 0.59 bit at code 5 | 0.08 bit at code 4 | 0.30 bit at code 1 |
| ss_cold | 0.35 bit at code 14 | 0.59 bit at code 8 | 0.24 bit at code 6 | 0.52 bit at code 8 |
| ff_hot | 0.41 bit at code 5 | 0.50 bit at code 0 | 0.01 bit at code 0 | 0.24 bit at code 13 |

At 0.55 V and 70 C no code reaches 0.5 bit on any corner, so no trim code can close the map rows
of the present core.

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
M1's gate while the other hold tracks, r the residual of first-order settling over one window
from the value y_start that the tracking hold brings back, e0 the sampling pedestal on y, and n
the hold noise, whose sigma is the `.noise` estimate on the core (an estimate). The slicer
decides y against vref plus an offset, zero in the bench.

The `model` bench (`tools/model.tcl`) runs the map deck on the extracted core at each corner's
own supply and temperature. Its one-step transient starts from 25 preset levels, from -0.12 V to
1.45 VDDA - 0.2 V, so that the loop map is measured across the sweep rather than across the
orbit alone. g is fitted to the DC sweep, r and e0 to the tracking steps, and G, a, c, p and k
to the one-step points by least squares. The model's loop map is then compared with the
extracted loop map at the 33 points of the map rows (`rms_mv`), and the model is iterated 10^6
times from a fixed seed with the logic's switch sequence. The figures below are from
`signoff sim signoff/alfin_chaos.toml model` at each corner on this revision.

| corner | G | a | c (V) | k | r | knots | noise (mV, estimate) | model against loop map, 33 points (mV RMS) | against the one-step points (mV RMS) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C, 0.60 V | 1.311 | 0.229 | 0.069 | 0.045 | 0.0001 | 35 | 0.97 | 5.27 | 1.52 |
| ss_cold, 0 C, 0.55 V | 1.382 | 0.209 | 0.066 | 0.049 | 0.0050 | 30 | 1.18 | 4.18 | 6.79 |
| ff_hot, 70 C, 0.65 V | 1.251 | 0.260 | 0.056 | 0.056 | 0.0004 | 35 | 1.04 | 7.31 | 2.19 |

`model_rms` is met at every corner. The largest differences lie below the lowest x that the
one-step transient reaches (about 0.1 V), where the extracted loop map holds its correction
while the model keeps the a x term, and at the top of the sweep. At ss_cold the settling
residual is larger and not quite first order, so the one-step points are matched to 6.8 mV.

The model's bits, 10^6 iterations from seed 1, and the whole circuit's 128 bits at tt from each
seed of the reference run:

| figure | model, tt | model, ss_cold | model, ff_hot | whole circuit, tt, seed 0 V | seed 0.45 V |
|---|---|---|---|---|---|
| ones fraction | 0.422 | 0.390 | 0.501 | 0.398 | 0.375 |
| lag-1 autocorrelation | -0.729 | -0.639 | -0.997 | -0.668 | -0.592 |
| most-common-value estimate (bit) | 0.787 | 0.710 | 0.994 | 0.487 | 0.443 |
| Markov estimate (bit) | 0.234 | 0.328 | 0.010 | 0.293 | 0.380 |
| cycles of period 8 or less | | | | none | none |

The model and the transistors agree on the map curve to 4 to 8 mV and on the character of the
bits: both are dominated by alternation, with a lag-1 autocorrelation of -0.6 to -0.7 and a
Markov estimate of 0.23 to 0.38 bit at tt. At ff_hot the model's bits alternate almost exactly
(lag-1 of -0.997), as the whole circuit's do at that corner, where the seed from hold A at
0.45 V never reaches ready. The most-common-value estimates differ because 128 bits leave a wide
confidence bound (the estimate cannot exceed 0.70 bit for 128 bits even when they are
balanced), so that figure of the whole circuit is not comparable with the model's. The whole
circuit's devices are silent in transient, so its bits follow the map without noise, while the
model's carry the `.noise` estimate; with a map this close to periodic, the noise decides how
often the alternation breaks.

The first 64 bits taken with `ready` high at tt in the reference run were these:

| seed | first 64 bits |
|---|---|
| 0 V | 0100101010100101001010101001010101001010000101000001010010101010 |
| 0.45 V | 1000000101000101010100101010100101010100101000000010100101000101 |


## Layout

![Layout of the drawn core](chaos_core_layout.png)

Figure 3. The drawn core, 117.90 x 88.70 um as `make layout` prints it, drawn by
`layout/plot.py` from the GDS that `layout/chaos_core.tcl` writes; the image is committed with
the script that draws it. The four hold units are the inner four of the capacitor array, with
the select, stacking and track switches of both holds in one row under its centre, and x runs
down the array's centre line to M1 and M2 just below it. Each hold's drivers sit beside the
array, hold a's on the left and hold b's, mirrored, on the right.

## Crossings

The specification's corners pair the slow process with low supply and cold, and the fast process
with high supply and heat. The shortest bench of each block and the whole circuit were run once,
outside CI, at the eight crossings below by `make crossings` on the drawn core and the present
ladder (`doc/crossings.md`, 32 of 32 runs). The offset there is one run without mismatch and is
not judged.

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

The sleep current and the latch hold at every crossing. The map's entropy is missed at all eight,
as at the corners. The worst crossing is the slow process with low res and cap at 0 C and 0.55 V,
where the 20 kohm degeneration and the 200 kohm pull-up are both low. At tt 70 C the settling was
read as a figure without its unit prefix and left without a value, and the mapdc bench now
declares its millivolt figures as printed. No block was mended for a crossing, because each miss
follows from the map.

## Changes from the source technique

The source is the multiple-slope nonlinear transfer cell of M. Sachdev, "An Insightful
Methodology for CMOS Logic and Analog Circuit Design with 500 mV Supply Voltage", section 4.4.

| change | reason |
|---|---|
| Bulk nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um and 0.55 to 0.65 V replace the double-gate devices at 0.5 V. | Body effect on the follower and the slow corner leave too little headroom at 0.5 V. |
| A clocked ping-pong pair of track-and-holds replaces the continuous feedback loop, one iteration per clock. | The map is iterated once per clock, so each held value can be sliced into one bit and the bit rate is set by the clock. |
| Each hold stacks its two sampled units on a small lift (`vshift`), for a loop gain of two by design (about 1.25 on the drawn core). | The bulk follower's slope is 0.2 to 0.5, under which the map's rising branch contracts and the bits carry under half a bit. The lift keeps the orbit off the flat top that the follower's threshold drop would leave it on. |
| M2 is degenerated by 20 kohm and capped past the vertex by a limiter, and M1's body is tied to its source in an isolated p-well. | The cliff's slope is set by design rather than by intrinsic gain, so it is wide and its current is bounded, and the follower's slope is not divided by the body factor. |
| A 200 kohm res_high_po pull-up sits beside the pMOS load. | y must settle within 5 mV in the 250 ns window at ss_cold on the steps where M2 is off. |
| `vc` comes from a replica of M2 and M3 on a trimmed res_high_po tap referenced to an lvt diode. | The load's threshold drifts over temperature by more than the chaotic window, and the replica places the cliff at the tap whatever the process and temperature. |
| nfet_01v8 footers, still driven from 1.8 V, replace the specified pfet_01v8 sleep header. | At Vsg = 0.55 V a pfet_01v8 sits about 0.29 V below its threshold at ss_cold and conducts only 20 to 200 pA a square, so neither the map nor the ladder could run. |
| The select switch of each hold is an nfet_01v8 and pfet_01v8 gate rather than an nfet_01v8 alone. | x spans 0 to 2 VDDA + vshift, about 1.4 V, which an nfet_01v8 cannot pass with 1.62 V of gate drive. |
| Both holds track the `vstart` tap during settle. | The top of x is a trap. Past the rising branch's unstable fixed point x settles near 2 VDDA + vshift, where every bit reads 1, and a wake with both holds at 0 V reaches it in two clocks. |
| One comparator bit per iteration replaces the IEEE-754 readout, and the health test, `ready` and `fail` are added. | The IP delivers one health-checked bit a clock to the radio, and no bit may leave before `ready`. |

## Not met

These stand in `signoff/pending`, which CI prints. Each follows from the map of the drawn core
unless the line says otherwise.

| item | state |
|---|---|
| `ready_time`, `fail_low`, `no_early_bits`, `ones_fraction`, `short_cycles` | met at tt; no value at ss_cold, where fail rises after 64 bits from the seed 0 V, and at ff_hot, where ready never rises from the seed 0.45 V |
| `function_mismatch_ones`, `function_mismatch_cycles` | 6 of 8 samples give 0.375 to 0.453 with no short cycle; sample 3 raises fail after 64 bits and sample 5 never reaches ready |
| `map_range` | -24.5 mV at ff_hot 70 C 0.55 V, missed at 5 of the 12 points |
| `map_no_short_period` | cycles of period 3 at 0 C 0.65 V on every corner and of period 8 at ff_hot 70 C 0.55 V |
| `map_entropy` | 0.01 to 0.50 bit, the 0.50 from a cycle of period 3 dithered by the hold noise |
| `map_settle` | 18.4 mV at ss_cold 0 C 0.55 V, where the pull-up alone charges the tracking hold from the top of the range |
| health test entropy | the model's bits give 0.010 to 0.328 bit in the Markov estimate against the 0.5 that the cutoffs assume, so H is held at its floor |
| stretch rows `min_entropy`, `lag1_autocorrelation` | printed and gating nothing; the model's lag-1 is -0.64 to -1.00 at the three corners |
| crossings | map entropy missed at all eight crossings, and the whole circuit takes its 128 bits at three of them |

A map that locks within the first decisions of the start-up window can pass it, as the logic
testbench shows with a locked tent map (section Health test). The start-up test is built as
specified, and the weakness stands in `signoff/pending` (`startup_lock`).
