# alfin-chaos

alfin-chaos is a chaotic-map random bit source on SKY130 for the duty-cycled radio of a sensor
node. A three-slope transfer cell is closed in a loop through a ping-pong pair of
track-and-holds, so the held voltage iterates a chaotic map once per 2 MHz clock. A StrongARM
latch slices each held value into one bit, and a SystemVerilog start-up and online health test
(NIST SP 800-90B, section 4.4) releases the bits once the start-up test has passed. The IP wakes
on `enable`, raises `ready` within 40 us and draws under 2 nA from the analog rail while
asleep at ff_hot.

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
| latch | `circuits/latch.sp` | `inp inn clk q qb dvdd vss` |
| bias ladder | `circuits/vc_ladder.sp` | `vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd vss` |
| analog top | `circuits/alfin_chaos.sp` | `vdda dvdd vss enable clk t0 t1 t2 t3 enable_logic clk_logic wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk q` |
| logic | `rtl/alfin_logic.sv`, `rtl/alfin_cosim.sv` | see the logic's port list |
| map model | `model/alfin_map.sv` (real numbers, coefficients from the `model` bench) | `wake preset trk_a trk_b sel_a sel_b lclk q` |
| logic flow | `flow/` (stock OpenROAD flow, sky130hd) | |

## Results

Every figure below comes from `.ci/run` on a clean clone of revision 581f4a1 on 2026-12-26
(SIGNOFF OPEN for alfin_chaos, SIGNOFF PASS for chaos_core, 26 minutes 20 s on 8 cores), except
the crossings row, which names its own run. The map, whole-circuit and sleep rows run on the core extracted from
its layout, with the ladder and the latch as schematics; the offset row runs on the latch's
schematic. Rows that are not met are listed with their reasons in `signoff/pending`, and the
design notes give each attempt.

| figure | limit | result | netlist | corner |
|---|---|---|---|---|
| enable to ready | at most 40 us | 35.75 us | extracted core | tt, both seeds |
| ones fraction, 128 bits | 0.35 to 0.65 | 0.375 and 0.398 | extracted core | tt, both seeds |
| cycles of period 8 or less | none | none | extracted core | tt, both seeds |
| fail raised, bits before ready | none | none | extracted core | tt, both seeds |
| whole circuit at ss_cold | ready, no fail, 128 bits | ready at 35.75 us, fail after ready on the seed from 0 V | extracted core | not met |
| whole circuit at ff_hot | ready, no fail, 128 bits | the seed from hold A at 0.45 V never reaches ready | extracted core | not met |
| whole circuit over mismatch | 8 samples | 6 met (ones 0.375 to 0.453), 2 take no 128 bits | extracted core | tt, not met |
| analog rail power, running | at most 4 uW | 2.56 and 2.60 uW | extracted core | tt |
| analog rail sleep current | at most 50 nA | 1.83 nA | extracted core | ff_hot |
| comparator offset sigma | at most 10 mV | 5.91 mV | schematic | tt, 30 mismatch samples |
| map cliff slope | at least 1.5 | 1.82 to 2.70 | extracted core | 3 corners at 0/70 C, 0.55/0.65 V |
| fixed point inside the cliff | at least 0 mV | 67.6 to 90.2 mV | extracted core | same 12 points |
| hold range margin | at least 0 mV | -24.5 to 34.9 mV, missed at 5 points | extracted core | same 12 points |
| loop-map entropy (project row) | at least 0.5 bit | 0.01 to 0.50 bit | extracted core | same 12 points, not met |
| loop-map cycles of period 8 or less (project row) | none | period 3 at 0 C 0.65 V, period 8 at ff_hot 70 C 0.55 V | extracted core | same 12 points, not met |
| settling of y (project row) | at most 5 mV | 0.1 to 3.5 mV, 18.4 mV at ss_cold 0 C 0.55 V | extracted core | same 12 points |
| core map slope (`chaos_core`) | at least 1.5 | met at all 12 points; DRC and LVS clean | extracted core | 3 corners, 4 points |
| crossings, outside CI | every row | offset and sleep met at all 8; map entropy missed at all 8; whole circuit takes 128 bits at 3 of 8 | extracted core | `make crossings`, `doc/crossings.md` |
| model against the extracted loop map | at most 10 mV RMS over 33 points | 5.27, 4.18 and 7.31 mV | model and extracted core | tt, ss_cold, ff_hot |
| model's bits, 10^6 (stretch rows) | MCV at least 0.9 bit, lag-1 at most 0.05 | MCV 0.71 to 0.99 bit, lag-1 -0.64 to -1.00, Markov 0.01 to 0.33 bit | model | tt, ss_cold, ff_hot, not met |
| logic testbench and reset test | no failure, no unknown | 45 cases (27 on bit sequences, 18 around the map model), 0 failures, 0 unknown | RTL and model | Icarus |
| logic through the stock flow | no routing violation, no negative slack | 0 violations; setup 49.70 and 49.87 ns, hold 0.713 and 0.219 ns | routed sky130hd | slow and fast Liberty, 5% derate |

The bits meet the rows at tt but mostly alternate, so they carry far less than one bit each.
The loop map of the drawn core has a gain of about 1.25 on y where the plan needs two, and its
rising branch barely expands; a scratch evaluation on the measured curves finds that a gain of
about 1.75 would serve the present cell, and the design notes give the cause, nine attempts and
the next step. The model of the map follows the drawn core within 4 to 8 mV RMS, and its bits
give 0.01 to 0.33 bit in the Markov estimate, so the health test is held at its floor of H = 0.5
(repetition count 41, adaptive proportion 61; `tools/cutoffs.tcl`). The datasheet,
`doc/datasheet.md`, gives every row at every corner, the health test and the model.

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
