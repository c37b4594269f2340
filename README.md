# alfin-chaos

alfin-chaos is a chaotic-map random bit source on SKY130 for the duty-cycled radio of a sensor
node. A three-slope transfer cell is closed in a loop through a ping-pong pair of
track-and-holds, so the held voltage iterates a chaotic map once per 2 MHz clock. A StrongARM
latch slices each held value into one bit, and a SystemVerilog start-up and online health test
(NIST SP 800-90B, section 4.4) releases the bits once the start-up test has passed. The IP wakes
on `enable`, raises `ready` within 40 us at tt and ff_hot's own points (section Results) and
draws under 2 nA from the analog rail while asleep at ff_hot.

The technique is the multiple-slope nonlinear transfer cell of M. Sachdev, "An Insightful
Methodology for CMOS Logic and Analog Circuit Design with 500 mV Supply Voltage", section 4.4,
carried to bulk nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um and 0.55 to 0.65 V. Each hold
stacks its two sampling capacitors on a small lift, so the loop has a gain of about 1.8 on the
held value.

## Block diagram

```
  VDDA 0.55-0.65 V                                                     DVDD 1.62-1.98 V
     |                                                                       |
  +--v-----------------+   y     +--------------------+   vc_ladder          |
  | map_cell           |-------->| th_pair            |   res_high_po string |
  | M2 cliff, limiter  |         | hold A, hold B,    |   lvt diode ref.     |
  | M1 follower        |   x     | 2 units each,      |   trim tap tree      |
  | M3 + 200 kohm load |<--------| stacked: 2y+vshift |<- vshift, vstart,    |
  +--------+-----------+         +--------------------+   vref taps, replica |
       [nfet footer]<-wake                               [footer]<-wake      |
   chaos_core = map_cell + th_pair                                           |
     y ------> latch (sampled inputs, PMOS StrongARM) <------ vref           |
                  | q                                                        |
  clk, enable, t[3:0] --> alfin_logic: synchroniser, settle, health test --> bit, ready, fail
                  wake, preset, trk_a/b, sel_a/b, lift_a/b, lclk
```

| block | file | ports |
|---|---|---|
| map cell | `circuits/map_cell.sp` | `x y vc vdda wake vss` |
| hold pair | `circuits/th_pair.sp` | `y x vshift vstart preset lclk sample trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss` |
| core | `circuits/chaos_core.sp` | `x y vc vshift vstart preset lclk sample vdda wake trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss` |
| latch | `circuits/latch.sp` | `inp inn sample q qb dvdd vss` |
| bias ladder | `circuits/vc_ladder.sp` | `vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd vss` |
| analog top | `circuits/alfin_chaos.sp` | `vdda dvdd vss enable clk t0 t1 t2 t3 enable_logic clk_logic wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk q` |
| logic | `rtl/alfin_logic.sv`, `rtl/alfin_cosim.sv` | see the logic's port list |
| map model | `model/alfin_map.sv` (real numbers, coefficients from the `model` bench) | `wake preset trk_a trk_b sel_a sel_b lclk q` |
| logic flow | `flow/` (stock OpenROAD flow, sky130hd) | |

## Results

Every figure below comes from `.ci/run` on a clean clone of revision a509eae on 2026-12-26 with
an empty HOME (SIGNOFF PASS for chaos_core; alfin_chaos ended SIGNOFF FAIL only because
`function_mismatch_cycles`, without a value at two mismatch samples, was missing from
`signoff/pending`, which now holds it; 58 minutes 44 s on 8 cores), except the crossings row,
which names its own run, and the whole circuit away from the corners' own points, which comes
from runs outside CI and gives no figure. The whole bench runs each corner at its own point
alone: 27 C and 0.60 V at tt, 0 C and 0.55 V at ss_cold, 70 C and 0.65 V at ff_hot. The map,
whole-circuit, role-change and sleep rows run on the core extracted from its layout, with the
ladder and the latch as schematics; the offset row runs on the latch's schematic. Rows that are
not met are listed with their reasons in `signoff/pending`, and the design notes give each
attempt.

| figure | limit | result | netlist | corner |
|---|---|---|---|---|
| enable to ready | at most 40 us | 36.25 us | extracted core | tt and ff_hot's own points, both seeds |
| ones fraction, 128 bits | 0.35 to 0.65 | 0.367 and 0.398 | extracted core | tt's own point, both seeds |
| cycles of period 8 or less | none | none | extracted core | tt and ff_hot's own points, both seeds |
| fail raised, bits before ready | none | none | extracted core | tt and ff_hot's own points, both seeds |
| whole circuit at ss_cold | ready, no fail, 128 bits | ready never rises: the map at 0 C 0.55 V sits on a fixed point | extracted core | not met |
| whole circuit at ff_hot | ones fraction 0.35 to 0.65 | 0.156 and 0.141 | extracted core | not met |
| whole circuit away from the corners' own points | ready, no fail, 128 bits, ones 0.35 to 0.65 | at tt 0 C 0.65 V, tt 70 C 0.65 V and ff 70 C 0.55 V the loop locks, fail rises and no 128 bits are taken; at tt 0 C 0.55 V and ff 0 C too few ones | extracted core, runs outside CI | not met |
| whole circuit over mismatch | 8 samples | 6 met (ones 0.352 to 0.484), samples 1 and 5 lock into a cycle of period 4 | extracted core | tt, not met |
| analog rail power, running | at most 4 uW | 3.31 and 3.33 uW | extracted core | tt |
| analog rail sleep current | at most 50 nA | 0.17 nA | extracted core | ff_hot |
| comparator offset sigma | at most 10 mV | 5.73 mV | schematic | tt, 30 mismatch samples |
| map cliff slope | at least 1.5 | 1.66 to 3.59 | extracted core | 3 corners at 0/70 C, 0.55/0.65 V |
| fixed point inside the cliff | at least 0 mV | 20.4 to 70.4 mV | extracted core | same 12 points |
| hold range margin | at least 0 mV | -1.0 mV at ss_cold 0 C 0.55 V, 13.0 to 92.5 mV at the other 11 | extracted core | same 12 points, not met |
| loop gain on y (project row) | at least 1.75 | 1.768 to 1.842 | extracted core | same 12 points |
| x's share (project row) | at most 0.10 | 0.040 to 0.058 | extracted core | same 12 points |
| loop-map entropy (project row) | at least 0.5 bit | 0 to 0.99 bit, under 0.5 at 3 points | extracted core | same 12 points, not met |
| loop-map cycles of period 8 or less (project row) | none | periods 1 to 5 at 9 of the 12 points | extracted core | same 12 points, not met |
| settling of y (project row) | at most 5 mV | 0.3 to 3.5 mV | extracted core | same 12 points |
| role change, least gap between conflicting switches (project row) | above 0 ns | 1.40, 2.62 and 0.86 ns | extracted core | tt, ss_cold, ff_hot |
| core map slope (`chaos_core`) | at least 1.5 | met at all 12 points; DRC and LVS clean; both faults caught | extracted core | 3 corners, 4 points |
| crossings, outside CI | every row | not run on the redrawn core; `doc/crossings.md` holds the first drawn core's | | pending |
| model against the extracted loop map | at most 10 mV RMS over 33 points | 1.97, 1.64 and 2.67 mV | model and extracted core | tt, ss_cold, ff_hot |
| model's bits, 10^6 (stretch rows) | MCV at least 0.9 bit, lag-1 at most 0.05 | MCV 0.78, 0 and 0.32 bit, lag-1 -0.20, 0.67 and -0.25, Markov 0.76, 0 and 0.42 bit | model | tt, ss_cold, ff_hot, not met |
| logic testbench and reset test | no failure, no unknown | 72 cases, 0 failures, 0 unknown, one listed miss (a period-3 cycle with one noisy point) | RTL and model | Icarus |
| logic through the stock flow | no routing violation, no negative slack | 0 violations; setup 49.40 and 49.76 ns, hold 0.682 and 0.208 ns | routed sky130hd | slow and fast Liberty, 5% derate |

The loop's gain on y is now about 1.8, and the bits at tt are no longer mostly alternating: the
model's 10^6 bits at tt give 0.78 bit in the most-common-value and 0.76 in the Markov estimate.
The map rows still miss at several points: short cycles within the chaos margin, a fixed point
at ss_cold's own point that keeps the whole circuit from ready there, and two mismatch samples
that lock. The design notes give the cause and each attempt. The health test is held at its
floor of H = 0.5 (repetition count 41, adaptive proportion 61 and a repetition count for each
lag up to 8; `tools/cutoffs.tcl`). The datasheet, `doc/datasheet.md`, gives every row at every
corner, the health test and the model.

## Use

The main job runs the whole circuit with its logic at the typical corner and prints the time
to ready, the analog power and the first 64 bits of each seed:

    make demo

The tests (the measurement scripts, then `signoff run` on every configuration in `signoff/`,
then the pending list):

    make test

`make sweep-trim` runs the map bench at the 16 trim codes on every corner and writes
`doc/trim-sweep.md`; `make crossings` runs each block's shortest bench and the whole circuit at
the process, supply and temperature crossings and writes `doc/crossings.md`; `make layout`
draws the core into `build/layout/chaos_core.gds` and prints the extracted capacitance of x, y
and the holds' plate nodes; `make flow` takes the logic through the stock
OpenROAD flow on sky130hd into `build/flow` in about 80 s and prints the router's violations and
each corner's slack; `make plots` draws the datasheet's map plots into `doc/` from the mapdc run
folders of a signoff run (`MAPDC=` names their folder, and `MODEL_RUNS=` adds the model's
curves). `make false-alarms` runs the logic around the map model for 10^6 tested decisions on
the circuit's tt map and on an ideal tent map and counts the health test's failures, and
`tclsh tools/cutoffs.tcl ESTIMATE` prints the health test's cutoffs and detection figures for a
min-entropy estimate. The long sweeps take `JOBS=N` for the number of simulations run side by
side.

## Tools

The project needs ngspice with XSPICE d_cosim, Icarus Verilog, Tcl 8.6 with tcltest, GNU make,
Magic with the SKY130 technology files, OpenROAD-flow-scripts under `$FLOW_HOME` (with its
Yosys and OpenROAD) and `signoff`, the project's sign-off command. `make plots` also needs
gnuplot (Debian package gnuplot-nox), which `make test` does not use. Only a `signoff run` whose
last line reads SIGNOFF PASS is signed off. The process kit is SKY130 under `$PDK_ROOT`.
