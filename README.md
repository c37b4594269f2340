# alfin-chaos

alfin-chaos is a chaotic-map random bit source on SKY130 for the duty-cycled radio of a sensor
node. A three-slope transfer cell is closed in a loop through a ping-pong pair of
track-and-holds, so the held voltage iterates a chaotic map once per 2 MHz clock. A StrongARM
latch slices each held value into one bit, and a SystemVerilog start-up and online health test
(NIST SP 800-90B, section 4.4) releases the bits once the start-up test has passed. The IP wakes
on `enable`, raises `ready` within 40 us and draws a fraction of a nanoampere from the analog
rail while asleep.

The technique is the multiple-slope nonlinear transfer cell of M. Sachdev, "An Insightful
Methodology for CMOS Logic and Analog Circuit Design with 500 mV Supply Voltage", section 4.4,
carried to bulk nfet_01v8_lvt and pfet_01v8_lvt at L = 0.35 um and 0.55 to 0.65 V. Each hold
stacks its two sampling capacitors on a small lift, so the loop has a gain of about two.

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
| hold pair | `circuits/th_pair.sp` | `y x vshift vstart preset trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss` |
| core | `circuits/chaos_core.sp` | `x y vc vshift vstart preset vdda wake trk_a trk_b sel_a sel_b lift_a lift_b dvdd vss` |
| latch | `circuits/latch.sp` | `inp inn clk q qb dvdd vss` |
| bias ladder | `circuits/vc_ladder.sp` | `vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd vss` |
| analog top | `circuits/alfin_chaos.sp` | `vdda dvdd vss enable clk t0 t1 t2 t3 enable_logic clk_logic wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk q` |
| logic | `rtl/alfin_logic.sv`, `rtl/alfin_cosim.sv` | see the logic's port list |

## Results

Every figure below comes from `.ci/run` on a clean clone of 2026-12-25, which runs
`signoff run signoff/alfin_chaos.toml` on the schematics (no block is drawn yet). Rows that are not met
are listed with their reasons in `signoff/pending`.

| figure | limit | result | corner |
|---|---|---|---|
| enable to ready | at most 40 us | 35.75 us | tt, both seeds |
| ones fraction, 128 bits | 0.35 to 0.65 | 0.391 and 0.406 | tt, both seeds |
| cycles of period 8 or less | none | none | tt, both seeds |
| fail raised, bits before ready | none | none | tt, both seeds |
| analog rail power, running | at most 4 uW | 1.56 uW | tt |
| analog rail sleep current | at most 50 nA | 0.098 nA | ff_hot |
| comparator offset sigma | at most 10 mV | 5.91 mV | tt, 30 mismatch samples |
| map cliff slope | at least 1.5 | 2.83 to 3.63 | 3 corners at 0/70 C, 0.55/0.65 V |
| fixed point inside the cliff | at least 0 mV | 32.1 to 44.7 mV | same 12 points |
| hold range margin | at least 0 mV | -16.6 to 40.6 mV, missed at 4 points | same 12 points |
| map cycles of period 8 or less | none | none at 9 points, period 4 or 8 at 70 C 0.55 V | same 12 points |
| logic testbench and reset test | no failure, no unknown | 27 cases, 0 failures, 0 unknown | Icarus |
| whole circuit at ss_cold and ff_hot | ready, no fail | ready never rises on 3 of 4 seeds | not met |
| whole circuit over mismatch | 8 samples | 5 of 8 met, 3 raise fail after ready | not met |

The bits at tt meet the rows but mostly alternate, with a 00 every 4 to 8 bits, so they carry
far less than one bit of entropy each; the design notes give the cause. The model, the drawn
core, the logic flow, the layout and model faults and the datasheet are not built yet.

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
draws the core into `build/layout/chaos_core.gds`. The long sweeps take `JOBS=N` for the
number of simulations run side by side.

## Tools

The project needs ngspice with XSPICE d_cosim, Icarus Verilog, Tcl 8.6 with tcltest, GNU make,
Magic with the SKY130 technology files and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads
SIGNOFF PASS is signed off. The process kit is SKY130 under `$PDK_ROOT`.
