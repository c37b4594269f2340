alfin-chaos role change

* tools/roles.tcl runs this deck with the models and the cells ahead of it. Both holds are
* preset during settle, then the roles change three times on falling edges of a 2 MHz
* clock: the first from preset, then B to source and A to source again. Every drive changes at
* once on each edge, as the logic's do, and the hold's interlocks make the order

.include benches/trim.sp
.param edge1 = 1u
.param period = 500n
.csparam vtn = 0.3
.csparam vtp = {dvdd - 0.3}
.csparam edge1 = {edge1}
.csparam period = {period}

* supplies
vvdda vdda 0 {vdd}
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1
vwake wake_source 0 {dvdd}
rwake wake_source wake 2k

* trim pins
vt0 t0 0 {dvdd * (trim_code - 2 * floor(trim_code / 2))}
vt1 t1 0 {dvdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 t2 0 {dvdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 t3 0 {dvdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}

* the logic's outputs, 0.3 ns edges through its 2 kohm drive
vpreset preset_drive 0 pwl(0 {dvdd} {edge1} {dvdd} {edge1 + 0.3n} 0)
vsel_a sel_a_drive 0 pwl(0 0 {edge1} 0 {edge1 + 0.3n} {dvdd} {edge1 + period} {dvdd}
+ {edge1 + period + 0.3n} 0 {edge1 + 2 * period} 0 {edge1 + 2 * period + 0.3n} {dvdd})
vtrk_b trk_b_drive 0 pwl(0 0 {edge1} 0 {edge1 + 0.3n} {dvdd} {edge1 + period} {dvdd}
+ {edge1 + period + 0.3n} 0 {edge1 + 2 * period} 0 {edge1 + 2 * period + 0.3n} {dvdd})
vsel_b sel_b_drive 0 pwl(0 0 {edge1 + period} 0 {edge1 + period + 0.3n} {dvdd}
+ {edge1 + 2 * period} {dvdd} {edge1 + 2 * period + 0.3n} 0)
vtrk_a trk_a_drive 0 pwl(0 0 {edge1 + period} 0 {edge1 + period + 0.3n} {dvdd}
+ {edge1 + 2 * period} {dvdd} {edge1 + 2 * period + 0.3n} 0)
vlclk lclk_drive 0 pulse(0 {dvdd} {edge1} 0.3n 0.3n {period / 2 - 0.3n} {period})
rpreset preset_drive preset 2k
rsel_a sel_a_drive sel_a 2k
rlift_a sel_a_drive lift_a 2k
rtrk_a trk_a_drive trk_a 2k
rsel_b sel_b_drive sel_b 2k
rlift_b sel_b_drive lift_b 2k
rtrk_b trk_b_drive trk_b 2k
rlclk lclk_drive lclk 2k

* blocks, loaded as in the analog top
xcore x y vc vshift vstart preset lclk sample vdda wake trk_a trk_b sel_a sel_b lift_a lift_b
+ dvdd 0 chaos_core
xladder vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd 0 vc_ladder
xslicer y vref sample q qb dvdd 0 latch
cwy y 0 10f
cwr vref 0 10f
cws vstart 0 10f
cwsample sample 0 5f

.tran 0.1n {edge1 + 2 * period + 50n}

.control
set num_threads=1

* node names in the core's schematic; tools/roles.tcl changes them for the extracted core
set hold = xcore.xhold.x
set join = .
save sample x y
foreach side a b
  foreach gate trkd presetd high low seld selb
    save {$hold}{$side}{$join}{$gate}
  end
end
run

* a switch conducts from the time its gate passes vtn from below (nfet) or vtp from above
* (pfet select), and stops when it passes back. A measure that finds nothing keeps its old
* value, so every time starts at a marker and is checked
let gap_ns = 1e3

* first change: preset off, then A stacks and drives x, B tracks
let t0 = $&edge1 - 1n
let t1 = $&edge1 + 40n
let a_preset_off = -1
let b_preset_off = -1
let a_high_on = -1
let a_seln_on = -1
let a_selp_on = -1
let b_track_on = -1
let sample_off = -1
meas tran a_preset_off when v({$hold}a{$join}presetd)=$&vtn fall=1 from=$&t0 to=$&t1
meas tran b_preset_off when v({$hold}b{$join}presetd)=$&vtn fall=1 from=$&t0 to=$&t1
meas tran a_high_on when v({$hold}a{$join}high)=$&vtn rise=1 from=$&t0 to=$&t1
meas tran a_seln_on when v({$hold}a{$join}seld)=$&vtn rise=1 from=$&t0 to=$&t1
meas tran a_selp_on when v({$hold}a{$join}selb)=$&vtp fall=1 from=$&t0 to=$&t1
meas tran b_track_on when v({$hold}b{$join}trkd)=$&vtn rise=1 from=$&t0 to=$&t1
meas tran sample_off when v(sample)=$&vtn fall=1 from=$&t0 to=$&t1
if a_preset_off < 0 | b_preset_off < 0 | a_high_on < 0 | a_seln_on < 0 | a_selp_on < 0 | b_track_on < 0 | sample_off < 0
  echo "error: a switch did not move at the first role change"
  quit 1
end
let a_sel_on = min(a_seln_on, a_selp_on)
let gap_preset_stack_ns = 1e9 * (a_high_on - a_preset_off)
let gap_preset_track_ns = 1e9 * (b_track_on - b_preset_off)
let gap_sample_select_ns = 1e9 * (a_sel_on - sample_off)
echo "role change 1, from preset, gaps in ns:"
echo "  preset to stack $&gap_preset_stack_ns, preset to track $&gap_preset_track_ns"
echo "  sample to select $&gap_sample_select_ns"
let gap_ns = min(gap_ns, min(gap_preset_stack_ns, min(gap_preset_track_ns, gap_sample_select_ns)))

* second and third changes: the destination d becomes the source, the source s the
* destination
let change = 1
foreach pair ba ab
  let change = change + 1
  if change = 2
    set d = b
    set s = a
  else
    set d = a
    set s = b
  end
  let t0 = $&edge1 + (change - 1) * $&period - 1n
  let t1 = t0 + 41n
  let d_track_off = -1
  let d_low_off = -1
  let d_high_on = -1
  let d_seln_on = -1
  let d_selp_on = -1
  let s_seln_off = -1
  let s_selp_off = -1
  let s_high_off = -1
  let s_low_on = -1
  let s_track_on = -1
  let sample_off = -1
  meas tran d_track_off when v({$hold}{$d}{$join}trkd)=$&vtn fall=1 from=$&t0 to=$&t1
  meas tran d_low_off when v({$hold}{$d}{$join}low)=$&vtn fall=1 from=$&t0 to=$&t1
  meas tran d_high_on when v({$hold}{$d}{$join}high)=$&vtn rise=1 from=$&t0 to=$&t1
  meas tran d_seln_on when v({$hold}{$d}{$join}seld)=$&vtn rise=1 from=$&t0 to=$&t1
  meas tran d_selp_on when v({$hold}{$d}{$join}selb)=$&vtp fall=1 from=$&t0 to=$&t1
  meas tran s_seln_off when v({$hold}{$s}{$join}seld)=$&vtn fall=1 from=$&t0 to=$&t1
  meas tran s_selp_off when v({$hold}{$s}{$join}selb)=$&vtp rise=1 from=$&t0 to=$&t1
  meas tran s_high_off when v({$hold}{$s}{$join}high)=$&vtn fall=1 from=$&t0 to=$&t1
  meas tran s_low_on when v({$hold}{$s}{$join}low)=$&vtn rise=1 from=$&t0 to=$&t1
  meas tran s_track_on when v({$hold}{$s}{$join}trkd)=$&vtn rise=1 from=$&t0 to=$&t1
  meas tran sample_off when v(sample)=$&vtn fall=1 from=$&t0 to=$&t1
  if d_track_off < 0 | d_low_off < 0 | d_high_on < 0 | d_seln_on < 0 | d_selp_on < 0 | s_seln_off < 0
    echo "error: a switch did not move at role change $&change"
    quit 1
  end
  if s_selp_off < 0 | s_high_off < 0 | s_low_on < 0 | s_track_on < 0 | sample_off < 0
    echo "error: a switch did not move at role change $&change"
    quit 1
  end
  let d_sel_on = min(d_seln_on, d_selp_on)
  let s_sel_off = max(s_seln_off, s_selp_off)
  let gap_track_stack_ns = 1e9 * (d_high_on - d_track_off)
  let gap_track_select_ns = 1e9 * (d_sel_on - d_track_off)
  let gap_plates_stack_ns = 1e9 * (d_high_on - d_low_off)
  let gap_select_select_ns = 1e9 * (d_sel_on - s_sel_off)
  let gap_sample_select_ns = 1e9 * (d_sel_on - sample_off)
  let gap_track_sample_ns = 1e9 * (sample_off - d_track_off)
  let gap_select_unstack_ns = 1e9 * (s_low_on - s_sel_off)
  let gap_plates_unstack_ns = 1e9 * (s_low_on - s_high_off)
  let gap_unstack_track_ns = 1e9 * (s_track_on - s_high_off)
  let gap_select_track_ns = 1e9 * (s_track_on - s_sel_off)
  echo "role change $&change, hold $d to source, gaps in ns:"
  echo "  track to stack $&gap_track_stack_ns, track to select $&gap_track_select_ns"
  echo "  plates to stack $&gap_plates_stack_ns, select to select $&gap_select_select_ns"
  echo "  sample to select $&gap_sample_select_ns, track to sample $&gap_track_sample_ns"
  echo "  select to unstack $&gap_select_unstack_ns, plates to unstack $&gap_plates_unstack_ns"
  echo "  unstack to track $&gap_unstack_track_ns, select to track $&gap_select_track_ns"
  let gap_ns = min(gap_ns, min(gap_track_stack_ns, min(gap_track_select_ns, gap_plates_stack_ns)))
  let gap_ns = min(gap_ns, min(gap_select_select_ns, min(gap_sample_select_ns, gap_track_sample_ns)))
  let gap_ns = min(gap_ns, min(gap_select_unstack_ns, min(gap_plates_unstack_ns, gap_unstack_track_ns)))
  let gap_ns = min(gap_ns, gap_select_track_ns)
end
let settle_ns = 1e9 * (s_track_on - t0 - 1n)
print settle_ns
print gap_ns
.endc
.end
