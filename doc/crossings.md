# Crossings

Written by `make crossings` (`tools/crossings.tcl`) from the `signoff sim` runs under
build/crossings. It is generated, so changes go into the script.

The corners of the specification pair the slow process with low supply and cold, and the fast
process with high supply and heat. Before the corners count as closed, the shortest bench of
each block (`mapdc` for the map cell, holds and ladder, `offset` for the latch, `sleep` for the
footers) and the whole circuit (`whole`) are run once at the crossings below, outside CI. A
block that fails at a crossing is mended and the case kept as a row, or listed in
`signoff/pending`.

## Crossings

| crossing | process | vdda | dvdd | temperature | res and cap | proc |
|---|---|---|---|---|---|---|
| ss_hot | ss | 0.65 V | 1.98 V | 70 C | high | -1 |
| ff_cold | ff | 0.55 V | 1.62 V | 0 C | low | 1 |
| tt_cold | tt | 0.60 V | 1.80 V | 0 C | typical | 0 |
| tt_hot | tt | 0.60 V | 1.80 V | 70 C | typical | 0 |
| sf | sf | 0.60 V | 1.80 V | 27 C | typical | 0 |
| fs | fs | 0.60 V | 1.80 V | 27 C | typical | 0 |
| ss_cold_rc_low | ss | 0.55 V | 1.62 V | 0 C | low | -1 |
| ff_hot_rc_high | ff | 0.65 V | 1.98 V | 70 C | high | 1 |

`signoff sim` sets a process and the res and cap models only through a named corner, so the
crossings are corners of build/crossings/crossings.toml, which the script writes. That file
includes `signoff/alfin_chaos.toml` and adds nothing but corners, so every row and limit is the
project's own. The logic rail is taken to the same end of its range as the analog rail.
Crossings on the slow or fast process keep the res and cap of ss_cold or ff_hot, except the
last two, which reverse them at the supply and temperature of those corners. sf and fs take the
typical trim code (proc 0), because the design states a code for the slow, typical and fast
process only.

`--corner` judges every row at the crossing in place of its own corners, so the power row
(stated at tt) and the sleep row (stated at ff_hot) are judged at every crossing too. The map
rows carry four points of supply and temperature each, and `--at` holds mapdc to the crossing's
own point. `--samples 0` leaves out the rows judged over mismatch samples
(function_mismatch_ones, function_mismatch_cycles, offset_sigma), because a crossing is run
once and without mismatch. Their figure is listed from that run as not judged.

## Results

At the crossings 65 rows were met, 14 missed and 41 gave no value, a row being counted once at
each crossing. 32 of the 32 runs finished, in 56 minutes of run time, two at a time.

### mapdc

| crossing | row | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_hot | map_slope | slope_steep | 2.3033 | at least 1.5 | met |
| ss_hot | map_fixed_point | fixed_margin_mv | 71.01 mV | at least 0 mV | met |
| ss_hot | map_range | range_margin_mv | 28.143 mV | at least 0 mV | met |
| ss_hot | map_no_short_period | short_period | 0 | at most 0 | met |
| ss_hot | map_entropy | entropy_bits | 0.1655 | at least 0.5 | missed |
| ss_hot | map_settle | settle_mv | 0.188 mV | at most 5 mV | met |
| ff_cold | map_slope | slope_steep | 1.8687 | at least 1.5 | met |
| ff_cold | map_fixed_point | fixed_margin_mv | 73.641 mV | at least 0 mV | met |
| ff_cold | map_range | range_margin_mv | -6.939 mV | at least 0 mV | missed |
| ff_cold | map_no_short_period | short_period | 0 | at most 0 | met |
| ff_cold | map_entropy | entropy_bits | 0.1547 | at least 0.5 | missed |
| ff_cold | map_settle | settle_mv | 3.781 mV | at most 5 mV | met |
| tt_cold | map_slope | slope_steep | 2.3881 | at least 1.5 | met |
| tt_cold | map_fixed_point | fixed_margin_mv | 79.905 mV | at least 0 mV | met |
| tt_cold | map_range | range_margin_mv | 3.537 mV | at least 0 mV | met |
| tt_cold | map_no_short_period | short_period | 0 | at most 0 | met |
| tt_cold | map_entropy | entropy_bits | 0.3347 | at least 0.5 | missed |
| tt_cold | map_settle | settle_mv | 0.315 mV | at most 5 mV | met |
| tt_hot | map_slope | slope_steep | 2.0876 | at least 1.5 | met |
| tt_hot | map_fixed_point | fixed_margin_mv | 76.77 mV | at least 0 mV | met |
| tt_hot | map_range | range_margin_mv | 1.168 mV | at least 0 mV | met |
| tt_hot | map_no_short_period | short_period | 0 | at most 0 | met |
| tt_hot | map_entropy | entropy_bits | 0.0661 | at least 0.5 | missed |
| tt_hot | map_settle | settle_mv |  | at most 5 mV | no value |
| sf | map_slope | slope_steep | 2.1935 | at least 1.5 | met |
| sf | map_fixed_point | fixed_margin_mv | 68.938 mV | at least 0 mV | met |
| sf | map_range | range_margin_mv | 13.599 mV | at least 0 mV | met |
| sf | map_no_short_period | short_period | 0 | at most 0 | met |
| sf | map_entropy | entropy_bits | 0.1746 | at least 0.5 | missed |
| sf | map_settle | settle_mv | 0.171 mV | at most 5 mV | met |
| fs | map_slope | slope_steep | 2.2793 | at least 1.5 | met |
| fs | map_fixed_point | fixed_margin_mv | 91.462 mV | at least 0 mV | met |
| fs | map_range | range_margin_mv | -12.013 mV | at least 0 mV | missed |
| fs | map_no_short_period | short_period | 0 | at most 0 | met |
| fs | map_entropy | entropy_bits | 0.3238 | at least 0.5 | missed |
| fs | map_settle | settle_mv | 0.426 mV | at most 5 mV | met |
| ss_cold_rc_low | map_slope | slope_steep | 1.433 | at least 1.5 | missed |
| ss_cold_rc_low | map_fixed_point | fixed_margin_mv | 93.896 mV | at least 0 mV | met |
| ss_cold_rc_low | map_range | range_margin_mv | -55.343 mV | at least 0 mV | missed |
| ss_cold_rc_low | map_no_short_period | short_period | 4 | at most 0 | missed |
| ss_cold_rc_low | map_entropy | entropy_bits | 0.0078 | at least 0.5 | missed |
| ss_cold_rc_low | map_settle | settle_mv | 15.915 mV | at most 5 mV | missed |
| ff_hot_rc_high | map_slope | slope_steep | 2.5491 | at least 1.5 | met |
| ff_hot_rc_high | map_fixed_point | fixed_margin_mv | 55.267 mV | at least 0 mV | met |
| ff_hot_rc_high | map_range | range_margin_mv | 42.072 mV | at least 0 mV | met |
| ff_hot_rc_high | map_no_short_period | short_period | 0 | at most 0 | met |
| ff_hot_rc_high | map_entropy | entropy_bits | 0.225 | at least 0.5 | missed |
| ff_hot_rc_high | map_settle | settle_mv | 0.861 mV | at most 5 mV | met |

| crossing | netlist | time | command |
|---|---|---|---|
| ss_hot | Schematic of vc_ladder, latch | 66 s | `signoff sim build/crossings/crossings.toml mapdc --corner ss_hot --at temp=70 --at vdd=0.65 --samples 0 -j 1 --out build/crossings/mapdc.ss_hot` |
| ff_cold | Schematic of vc_ladder, latch | 66 s | `signoff sim build/crossings/crossings.toml mapdc --corner ff_cold --at temp=0 --at vdd=0.55 --samples 0 -j 1 --out build/crossings/mapdc.ff_cold` |
| tt_cold | Schematic of vc_ladder, latch | 52 s | `signoff sim build/crossings/crossings.toml mapdc --corner tt_cold --at temp=0 --at vdd=0.60 --samples 0 -j 1 --out build/crossings/mapdc.tt_cold` |
| tt_hot | Schematic of vc_ladder, latch | 64 s | `signoff sim build/crossings/crossings.toml mapdc --corner tt_hot --at temp=70 --at vdd=0.60 --samples 0 -j 1 --out build/crossings/mapdc.tt_hot` |
| sf | Schematic of vc_ladder, latch | 70 s | `signoff sim build/crossings/crossings.toml mapdc --corner sf --at temp=27 --at vdd=0.60 --samples 0 -j 1 --out build/crossings/mapdc.sf` |
| fs | Schematic of vc_ladder, latch | 73 s | `signoff sim build/crossings/crossings.toml mapdc --corner fs --at temp=27 --at vdd=0.60 --samples 0 -j 1 --out build/crossings/mapdc.fs` |
| ss_cold_rc_low | Schematic of vc_ladder, latch | 59 s | `signoff sim build/crossings/crossings.toml mapdc --corner ss_cold_rc_low --at temp=0 --at vdd=0.55 --samples 0 -j 1 --out build/crossings/mapdc.ss_cold_rc_low` |
| ff_hot_rc_high | Schematic of vc_ladder, latch | 58 s | `signoff sim build/crossings/crossings.toml mapdc --corner ff_hot_rc_high --at temp=70 --at vdd=0.65 --samples 0 -j 1 --out build/crossings/mapdc.ff_hot_rc_high` |

Rows without a value, by run:

- tt_hot: settle_mv is 0.117 against at most 5 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["settle_mv"]

### offset

| crossing | row | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_hot | offset_sigma | offset_mv | 1.3792 mV | sigma at most 10 mV over 30 samples | not judged |
| ff_cold | offset_sigma | offset_mv | 1.5519 mV | sigma at most 10 mV over 30 samples | not judged |
| tt_cold | offset_sigma | offset_mv | 1.5518 mV | sigma at most 10 mV over 30 samples | not judged |
| tt_hot | offset_sigma | offset_mv | 2.0687 mV | sigma at most 10 mV over 30 samples | not judged |
| sf | offset_sigma | offset_mv | 2.4137 mV | sigma at most 10 mV over 30 samples | not judged |
| fs | offset_sigma | offset_mv | 0.86234 mV | sigma at most 10 mV over 30 samples | not judged |
| ss_cold_rc_low | offset_sigma | offset_mv | 0.68983 mV | sigma at most 10 mV over 30 samples | not judged |
| ff_hot_rc_high | offset_sigma | offset_mv | 2.4137 mV | sigma at most 10 mV over 30 samples | not judged |

| crossing | netlist | time | command |
|---|---|---|---|
| ss_hot | Schematic of latch | 63 s | `signoff sim build/crossings/crossings.toml offset --corner ss_hot --samples 0 -j 1 --out build/crossings/offset.ss_hot` |
| ff_cold | Schematic of latch | 60 s | `signoff sim build/crossings/crossings.toml offset --corner ff_cold --samples 0 -j 1 --out build/crossings/offset.ff_cold` |
| tt_cold | Schematic of latch | 63 s | `signoff sim build/crossings/crossings.toml offset --corner tt_cold --samples 0 -j 1 --out build/crossings/offset.tt_cold` |
| tt_hot | Schematic of latch | 63 s | `signoff sim build/crossings/crossings.toml offset --corner tt_hot --samples 0 -j 1 --out build/crossings/offset.tt_hot` |
| sf | Schematic of latch | 63 s | `signoff sim build/crossings/crossings.toml offset --corner sf --samples 0 -j 1 --out build/crossings/offset.sf` |
| fs | Schematic of latch | 65 s | `signoff sim build/crossings/crossings.toml offset --corner fs --samples 0 -j 1 --out build/crossings/offset.fs` |
| ss_cold_rc_low | Schematic of latch | 65 s | `signoff sim build/crossings/crossings.toml offset --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/offset.ss_cold_rc_low` |
| ff_hot_rc_high | Schematic of latch | 65 s | `signoff sim build/crossings/crossings.toml offset --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/offset.ff_hot_rc_high` |

### sleep

| crossing | row | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_hot | sleep_current | i_sleep_na | 10.45655 nA | at most 50 nA | met |
| ff_cold | sleep_current | i_sleep_na | 1.552062 nA | at most 50 nA | met |
| tt_cold | sleep_current | i_sleep_na | 4.690423 nA | at most 50 nA | met |
| tt_hot | sleep_current | i_sleep_na | 4.53589 nA | at most 50 nA | met |
| sf | sleep_current | i_sleep_na | 5.060196 nA | at most 50 nA | met |
| fs | sleep_current | i_sleep_na | 3.995853 nA | at most 50 nA | met |
| ss_cold_rc_low | sleep_current | i_sleep_na | 1.700614 nA | at most 50 nA | met |
| ff_hot_rc_high | sleep_current | i_sleep_na | 11.05906 nA | at most 50 nA | met |

| crossing | netlist | time | command |
|---|---|---|---|
| ss_hot | Schematic of vc_ladder, latch | 54 s | `signoff sim build/crossings/crossings.toml sleep --corner ss_hot --samples 0 -j 1 --out build/crossings/sleep.ss_hot` |
| ff_cold | Schematic of vc_ladder, latch | 50 s | `signoff sim build/crossings/crossings.toml sleep --corner ff_cold --samples 0 -j 1 --out build/crossings/sleep.ff_cold` |
| tt_cold | Schematic of vc_ladder, latch | 49 s | `signoff sim build/crossings/crossings.toml sleep --corner tt_cold --samples 0 -j 1 --out build/crossings/sleep.tt_cold` |
| tt_hot | Schematic of vc_ladder, latch | 47 s | `signoff sim build/crossings/crossings.toml sleep --corner tt_hot --samples 0 -j 1 --out build/crossings/sleep.tt_hot` |
| sf | Schematic of vc_ladder, latch | 48 s | `signoff sim build/crossings/crossings.toml sleep --corner sf --samples 0 -j 1 --out build/crossings/sleep.sf` |
| fs | Schematic of vc_ladder, latch | 47 s | `signoff sim build/crossings/crossings.toml sleep --corner fs --samples 0 -j 1 --out build/crossings/sleep.fs` |
| ss_cold_rc_low | Schematic of vc_ladder, latch | 48 s | `signoff sim build/crossings/crossings.toml sleep --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/sleep.ss_cold_rc_low` |
| ff_hot_rc_high | Schematic of vc_ladder, latch | 50 s | `signoff sim build/crossings/crossings.toml sleep --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/sleep.ff_hot_rc_high` |

### whole

| crossing | row | figure | value | limit | result |
|---|---|---|---|---|---|
| ss_hot | ready_time | t_ready_us | 35.7509 us | at most 40 us | met |
| ss_hot | fail_low | fail_seen | 0 | at most 0 | met |
| ss_hot | no_early_bits | early_bits | 0 | at most 0 | met |
| ss_hot | ones_fraction | ones_fraction | 0.4375 (2 values from 0.4375 to 0.44531) | 0.35 to 0.65 | met |
| ss_hot | short_cycles | short_cycles | 0 | at most 0 | met |
| ss_hot | function_tt_ones | ones_fraction | 0.4375 (2 values from 0.4375 to 0.44531) | 0.35 to 0.65 | met |
| ss_hot | function_tt_cycles | short_cycles | 0 | at most 0 | met |
| ss_hot | function_mismatch_ones | ones_fraction | 0.4375..0.44531 | 0.35 to 0.65 in each of 8 samples | not judged |
| ss_hot | function_mismatch_cycles | short_cycles | 0 | at most 0 in each of 8 samples | not judged |
| ss_hot | power | power_uw | 3.674061 uW (2 values from 3.6574 to 3.6741) | at most 4 uW | met |
| ff_cold | ready_time | t_ready_us |  | at most 40 us | no value |
| ff_cold | fail_low | fail_seen |  | at most 0 | no value |
| ff_cold | no_early_bits | early_bits |  | at most 0 | no value |
| ff_cold | ones_fraction | ones_fraction |  | 0.35 to 0.65 | no value |
| ff_cold | short_cycles | short_cycles |  | at most 0 | no value |
| ff_cold | function_tt_ones | ones_fraction |  | 0.35 to 0.65 | no value |
| ff_cold | function_tt_cycles | short_cycles |  | at most 0 | no value |
| ff_cold | function_mismatch_ones | ones_fraction |  | 0.35 to 0.65 in each of 8 samples | not judged |
| ff_cold | function_mismatch_cycles | short_cycles |  | at most 0 in each of 8 samples | not judged |
| ff_cold | power | power_uw |  | at most 4 uW | no value |
| tt_cold | ready_time | t_ready_us | 35.75089 us (2 values from 35.751 to 35.751) | at most 40 us | met |
| tt_cold | fail_low | fail_seen | 0 | at most 0 | met |
| tt_cold | no_early_bits | early_bits | 0 | at most 0 | met |
| tt_cold | ones_fraction | ones_fraction | 0.3828125 (2 values from 0.38281 to 0.39844) | 0.35 to 0.65 | met |
| tt_cold | short_cycles | short_cycles | 0 | at most 0 | met |
| tt_cold | function_tt_ones | ones_fraction | 0.3828125 (2 values from 0.38281 to 0.39844) | 0.35 to 0.65 | met |
| tt_cold | function_tt_cycles | short_cycles | 0 | at most 0 | met |
| tt_cold | function_mismatch_ones | ones_fraction | 0.38281..0.39844 | 0.35 to 0.65 in each of 8 samples | not judged |
| tt_cold | function_mismatch_cycles | short_cycles | 0 | at most 0 in each of 8 samples | not judged |
| tt_cold | power | power_uw | 2.383933 uW (2 values from 2.3639 to 2.3839) | at most 4 uW | met |
| tt_hot | ready_time | t_ready_us |  | at most 40 us | no value |
| tt_hot | fail_low | fail_seen |  | at most 0 | no value |
| tt_hot | no_early_bits | early_bits |  | at most 0 | no value |
| tt_hot | ones_fraction | ones_fraction |  | 0.35 to 0.65 | no value |
| tt_hot | short_cycles | short_cycles |  | at most 0 | no value |
| tt_hot | function_tt_ones | ones_fraction |  | 0.35 to 0.65 | no value |
| tt_hot | function_tt_cycles | short_cycles |  | at most 0 | no value |
| tt_hot | function_mismatch_ones | ones_fraction |  | 0.35 to 0.65 in each of 8 samples | not judged |
| tt_hot | function_mismatch_cycles | short_cycles |  | at most 0 in each of 8 samples | not judged |
| tt_hot | power | power_uw |  | at most 4 uW | no value |
| sf | ready_time | t_ready_us |  | at most 40 us | no value |
| sf | fail_low | fail_seen |  | at most 0 | no value |
| sf | no_early_bits | early_bits |  | at most 0 | no value |
| sf | ones_fraction | ones_fraction |  | 0.35 to 0.65 | no value |
| sf | short_cycles | short_cycles |  | at most 0 | no value |
| sf | function_tt_ones | ones_fraction |  | 0.35 to 0.65 | no value |
| sf | function_tt_cycles | short_cycles |  | at most 0 | no value |
| sf | function_mismatch_ones | ones_fraction |  | 0.35 to 0.65 in each of 8 samples | not judged |
| sf | function_mismatch_cycles | short_cycles |  | at most 0 in each of 8 samples | not judged |
| sf | power | power_uw |  | at most 4 uW | no value |
| fs | ready_time | t_ready_us |  | at most 40 us | no value |
| fs | fail_low | fail_seen |  | at most 0 | no value |
| fs | no_early_bits | early_bits |  | at most 0 | no value |
| fs | ones_fraction | ones_fraction |  | 0.35 to 0.65 | no value |
| fs | short_cycles | short_cycles |  | at most 0 | no value |
| fs | function_tt_ones | ones_fraction |  | 0.35 to 0.65 | no value |
| fs | function_tt_cycles | short_cycles |  | at most 0 | no value |
| fs | function_mismatch_ones | ones_fraction |  | 0.35 to 0.65 in each of 8 samples | not judged |
| fs | function_mismatch_cycles | short_cycles |  | at most 0 in each of 8 samples | not judged |
| fs | power | power_uw |  | at most 4 uW | no value |
| ss_cold_rc_low | ready_time | t_ready_us |  | at most 40 us | no value |
| ss_cold_rc_low | fail_low | fail_seen |  | at most 0 | no value |
| ss_cold_rc_low | no_early_bits | early_bits |  | at most 0 | no value |
| ss_cold_rc_low | ones_fraction | ones_fraction |  | 0.35 to 0.65 | no value |
| ss_cold_rc_low | short_cycles | short_cycles |  | at most 0 | no value |
| ss_cold_rc_low | function_tt_ones | ones_fraction |  | 0.35 to 0.65 | no value |
| ss_cold_rc_low | function_tt_cycles | short_cycles |  | at most 0 | no value |
| ss_cold_rc_low | function_mismatch_ones | ones_fraction |  | 0.35 to 0.65 in each of 8 samples | not judged |
| ss_cold_rc_low | function_mismatch_cycles | short_cycles |  | at most 0 in each of 8 samples | not judged |
| ss_cold_rc_low | power | power_uw |  | at most 4 uW | no value |
| ff_hot_rc_high | ready_time | t_ready_us | 35.75085 us (2 values from 35.751 to 35.751) | at most 40 us | met |
| ff_hot_rc_high | fail_low | fail_seen | 0 | at most 0 | met |
| ff_hot_rc_high | no_early_bits | early_bits | 0 | at most 0 | met |
| ff_hot_rc_high | ones_fraction | ones_fraction | 0.4375 (2 values from 0.4375 to 0.44531) | 0.35 to 0.65 | met |
| ff_hot_rc_high | short_cycles | short_cycles | 0 | at most 0 | met |
| ff_hot_rc_high | function_tt_ones | ones_fraction | 0.4375 (2 values from 0.4375 to 0.44531) | 0.35 to 0.65 | met |
| ff_hot_rc_high | function_tt_cycles | short_cycles | 0 | at most 0 | met |
| ff_hot_rc_high | function_mismatch_ones | ones_fraction | 0.4375..0.44531 | 0.35 to 0.65 in each of 8 samples | not judged |
| ff_hot_rc_high | function_mismatch_cycles | short_cycles | 0 | at most 0 in each of 8 samples | not judged |
| ff_hot_rc_high | power | power_uw | 3.157462 uW (2 values from 3.1258 to 3.1575) | at most 4 uW | met |

| crossing | netlist | time | command |
|---|---|---|---|
| ss_hot | Schematic of latch, vc_ladder | 245 s | `signoff sim build/crossings/crossings.toml whole --corner ss_hot --samples 0 -j 1 --out build/crossings/whole.ss_hot` |
| ff_cold | Schematic of latch, vc_ladder | 243 s | `signoff sim build/crossings/crossings.toml whole --corner ff_cold --samples 0 -j 1 --out build/crossings/whole.ff_cold` |
| tt_cold | Schematic of latch, vc_ladder | 259 s | `signoff sim build/crossings/crossings.toml whole --corner tt_cold --samples 0 -j 1 --out build/crossings/whole.tt_cold` |
| tt_hot | Schematic of latch, vc_ladder | 260 s | `signoff sim build/crossings/crossings.toml whole --corner tt_hot --samples 0 -j 1 --out build/crossings/whole.tt_hot` |
| sf | Schematic of latch, vc_ladder | 240 s | `signoff sim build/crossings/crossings.toml whole --corner sf --samples 0 -j 1 --out build/crossings/whole.sf` |
| fs | Schematic of latch, vc_ladder | 235 s | `signoff sim build/crossings/crossings.toml whole --corner fs --samples 0 -j 1 --out build/crossings/whole.fs` |
| ss_cold_rc_low | Schematic of latch, vc_ladder | 252 s | `signoff sim build/crossings/crossings.toml whole --corner ss_cold_rc_low --samples 0 -j 1 --out build/crossings/whole.ss_cold_rc_low` |
| ff_hot_rc_high | Schematic of latch, vc_ladder | 238 s | `signoff sim build/crossings/crossings.toml whole --corner ff_hot_rc_high --samples 0 -j 1 --out build/crossings/whole.ff_hot_rc_high` |

Rows without a value, by run:

- ff_cold: 1 of 1 runs gave no value: at ff_cold, the command of bench whole exited with 1: whole: bitstats: bitstats: /work/main/build/crossings/whole.ff_cold/spec/whole/ff_cold/whole_1.dat: 64 rising edges of clk with ready high, 128 needed; see build/crossings/whole.ff_cold/spec/whole/ff_cold/command.log
- tt_hot: 1 of 1 runs gave no value: at tt_hot, the command of bench whole exited with 1: whole: seed 0 and 1: ngspice failed, see /work/main/build/crossings/whole.tt_hot/spec/whole/tt_hot/whole_0.log; see build/crossings/whole.tt_hot/spec/whole/tt_hot/command.log
- sf: 1 of 1 runs gave no value: at sf, the command of bench whole exited with 1: whole: bitstats: bitstats: /work/main/build/crossings/whole.sf/spec/whole/sf/whole_1.dat: 64 rising edges of clk with ready high, 128 needed; see build/crossings/whole.sf/spec/whole/sf/command.log
- fs: 1 of 1 runs gave no value: at fs, the command of bench whole exited with 1: whole: seed 0 and 1: ngspice failed, see /work/main/build/crossings/whole.fs/spec/whole/fs/whole_0.log; see build/crossings/whole.fs/spec/whole/fs/command.log
- ss_cold_rc_low: 1 of 1 runs gave no value: at ss_cold_rc_low, the command of bench whole exited with 1: whole: bitstats: bitstats: /work/main/build/crossings/whole.ss_cold_rc_low/spec/whole/ss_cold_rc_low/whole_0.dat: 64 rising edges of clk with ready high, 128 needed; see build/crossings/whole.ss_cold_rc_low/spec/whole/ss_cold_rc_low/command.log
