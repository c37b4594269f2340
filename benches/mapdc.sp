alfin-chaos map curve and loop map

.include benches/trim.sp
.csparam vdda_volts = {vdd}
.csparam dvdd_volts = {dvdd}

* supplies
* the core has its own vdda source so that its current is the map cell's alone
vcore vdda_core 0 {vdd}
vladder vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}
vwake wake_source 0 {dvdd}
rwake wake_source wake 1k

* trim pins
vt0 t0 0 {dvdd * (trim_code - 2 * floor(trim_code / 2))}
vt1 t1 0 {dvdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 t2 0 {dvdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 t3 0 {dvdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
xladder vdda wake t0 t1 t2 t3 vc vshift vstart vref dvdd 0 vc_ladder

* core
* for the curve x is swept from a source through a switch that opens 1 ns into the transient.
* Each 1.5 us period of the transient presets both holds to the next level for one clock, then
* from the falling edge hold A drives x for a clock while hold B tracks y, then B drives x
* while A tracks. The switch drives are the logic's, with its output drive. The levels are the
* 17 across the hold range and two that the control block takes from the curve (below); it
* writes them into vpre
vx x_drive 0 dc 0 ac 1
vconnect connect 0 pwl(0 1 1n 1 2n 0)
sx x x_drive connect 0 sweep_switch
.model sweep_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.param period = 1.5u
.param clock = 500n
.param levels = 17
.param level0 = 0.02
.param rise = {(vdd - 0.03) / (levels - 1)}
* the holds sit at 20 mV through the DC sweep, whatever the first level: a level below zero
* turns the track switches on enough to pull y down
vpre preset_level 0 pwl(0 0.02 1 0.02)
xcore x y vc vshift preset_level preset lclk sample vdda_core wake trk_a trk_b sel_a sel_b
+ lift_a lift_b dvdd 0 chaos_core
xslicer y vref sample q qb dvdd 0 latch

* switch drives
* every request changes on the falling edge, as the logic's do, and the hold's interlocks set
* the order. lclk is high while the clock is low. The DC values preset both holds for the
* sweep; the noise run changes them
vpreset preset_drive 0 dc {dvdd} pulse({dvdd} 0 {clock} 1n 1n {2 * clock - 1n} {period})
vlift_a lift_a_drive 0 dc 0 pulse(0 {dvdd} {clock} 1n 1n {clock - 1n} {period})
vsel_a sel_a_drive 0 dc 0 pulse(0 {dvdd} {clock} 1n 1n {clock - 1n} {period})
vtrk_b trk_b_drive 0 dc 0 pulse(0 {dvdd} {clock} 1n 1n {clock - 1n} {period})
vlift_b lift_b_drive 0 dc 0 pulse(0 {dvdd} {2 * clock} 1n 1n {clock - 1n} {period})
vsel_b sel_b_drive 0 dc 0 pulse(0 {dvdd} {2 * clock} 1n 1n {clock - 1n} {period})
vtrk_a trk_a_drive 0 dc 0 pulse(0 {dvdd} {2 * clock} 1n 1n {clock - 1n} {period})
vlclk lclk_drive 0 dc 0 pulse(0 {dvdd} 0 1n 1n {clock / 2 - 1n} {clock})
rpreset preset_drive preset 2k
rsel_a sel_a_drive sel_a 2k
rlift_a lift_a_drive lift_a 2k
rtrk_b trk_b_drive trk_b 2k
rsel_b sel_b_drive sel_b 2k
rlift_b lift_b_drive lift_b 2k
rtrk_a trk_a_drive trk_a 2k
rlclk lclk_drive lclk 2k
.csparam step_period = {period}
.csparam clock_period = {clock}
.csparam step_count = {levels}
.csparam level_first = {level0}
.csparam level_rise = {rise}

.control
set wr_singlescale
set wr_vecnames
set num_threads=1

* taps
op
set taps = $curplot
let vshift_v = v(vshift)
let vref_v = v(vref)
let vstart_v = v(vstart)
let vc_v = v(vc)
let cliff_v = v(xladder.cliff)
let iladder_ua = -1e6 * i(vladder)
print vshift_v vc_v vref_v vstart_v cliff_v iladder_ua

* map curve
save v(x) v(y) i(vcore)
let top = ceil(1000 * (2 * vdda_volts + vshift_v)) / 1000
dc vx 0 $&top 0.001
set curve = $curplot
let vshift_v = {$taps}.vshift_v
let vref_v = {$taps}.vref_v
let g = 2 * v(y) + vshift_v
let i_core = i(vcore)
let y_dc = v(y)
wrdata mapdc.dat g i_core y_dc
meas dc x_fixed when g=v(x) cross=1

* hold noise at the fixed point
* hold B alone tracks y, so the estimate carries its kT/C and the cell's own noise
alter vx dc = $&x_fixed
alter vpreset dc = 0
alter vtrk_b dc = $&dvdd_volts
save all
noise v(y) vx dec 20 1k 10g
set noise = $curplot
setplot $curve
let noise_v = 2 * {$noise}.onoise_total
print noise_v
alter vpreset dc = $&dvdd_volts
alter vtrk_b dc = 0

* preset levels
* the 17 across the hold range give the one-step points. Two more give the loop's largest
* steps: level_v stacks to the vertex x_v, so the next x is about m = g(x_v) and the hold that
* then tracks y starts from level_v, as in the loop after x_v; level_m is the y of the vertex,
* which stacks to about m
meas dc x_vertex min_at y_dc
meas dc y_floor min y_dc
let level_v = (x_vertex - vshift_v) / 2
let level_m = y_floor
let period_count = step_count + 2
let level_of = vector(period_count) * 0
let k = 0
set preset_pwl = ""
while k < period_count
  let level = level_first + k * level_rise
  if k = step_count
    let level = level_v
  end
  if k = step_count + 1
    let level = level_m
  end
  let level_of[k] = level
  let t_change = k * step_period
  let t_level = k * step_period + 20n
  if k = 0
    set preset_pwl = "0 $&level"
  else
    set preset_pwl = "$preset_pwl $&t_change $&level_before $&t_level $&level"
  end
  let level_before = level
  let k = k + 1
end
alter @vpre[pwl] = [ $preset_pwl ]

* one step from each preset level
* a failed measure leaves the sentinel, which the fit rejects. Each period's second window
* is a settling step from the level on to the DC value at the next x; the two periods of the
* largest steps add their first window too, x held at x_v or m from its own level
save v(x) v(y)
let step_stop = period_count * step_period
tran 2n $&step_stop
set step = $curplot
setplot $curve
let x_start = vector(period_count) * 0 + 1e301
let y_held = x_start
let x_next = x_start
let y_end = x_start
let y_held_dc = x_start
let y_end_dc = x_start
let k = 0
while k < period_count
  let t_start = k * step_period + 2 * clock_period - 10n
  let t_held = k * step_period + 2 * clock_period - 1n
  let t_next = k * step_period + 3 * clock_period - 10n
  let t_end = k * step_period + 3 * clock_period - 1n
  set t_start = "$&t_start"
  set t_held = "$&t_held"
  set t_next = "$&t_next"
  set t_end = "$&t_end"
  setplot $step
  unlet xs_at yh_at xn_at ye_at
  meas tran xs_at find v(x) at=$t_start
  meas tran yh_at find v(y) at=$t_held
  meas tran xn_at find v(x) at=$t_next
  meas tran ye_at find v(y) at=$t_end
  setplot $curve
  let x_start[k] = {$step}.xs_at
  let y_held[k] = {$step}.yh_at
  let x_next[k] = {$step}.xn_at
  let y_end[k] = {$step}.ye_at
  if k >= step_count
    let x_at = {$step}.xs_at
    unlet yd_at
    meas dc yd_at find y_dc at=$&x_at
    let y_held_dc[k] = yd_at
  end
  let x_at = {$step}.xn_at
  unlet yd_at
  meas dc yd_at find y_dc at=$&x_at
  let y_end_dc[k] = yd_at
  let k = k + 1
end

setplot new
let x_start = {$curve}.x_start[0,step_count - 1]
let y_held = {$curve}.y_held[0,step_count - 1]
let x_next = {$curve}.x_next[0,step_count - 1]
setscale x_start
wrdata onestep.dat y_held x_next
setplot new
let y_end = vector(step_count + 4) * 0
let y_dc = y_end
let k = 0
while k < step_count + 2
  let y_end[k] = {$curve}.y_end[k]
  let y_dc[k] = {$curve}.y_end_dc[k]
  let k = k + 1
end
let y_end[step_count + 2] = {$curve}.y_held[step_count]
let y_dc[step_count + 2] = {$curve}.y_held_dc[step_count]
let y_end[step_count + 3] = {$curve}.y_held[step_count + 1]
let y_dc[step_count + 3] = {$curve}.y_held_dc[step_count + 1]
setscale y_end
wrdata settle.dat y_dc
setplot new
let vshift = {$curve}.vshift_v
let vref = {$curve}.vref_v
let noise_v = {$curve}.noise_v
setscale vshift
wrdata bias.dat vref noise_v

* every period for the model's fit: the preset level that the tracking hold starts from, x,
* both held values and y at the end of the second window
setplot new
let level = {$curve}.level_of
let x_start = {$curve}.x_start
let y_held = {$curve}.y_held
let x_next = {$curve}.x_next
let y_end = {$curve}.y_end
setscale level
wrdata steps.dat x_start y_held x_next y_end
setplot new
let vshift = {$taps}.vshift_v
let vstart = {$taps}.vstart_v
let vref = {$taps}.vref_v
setscale vshift
wrdata taps.dat vstart vref
.endc
.end
