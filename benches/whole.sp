alfin-chaos whole circuit with its logic

* tools/whole.tcl runs this deck once for each seed, with the models, the cells and
* .param seed_state ahead of it, in a folder that holds the compiled logic

.param t_enable = 1u
.param t_disable = 1
.param t_stop = 112u
.csparam t_enable = {t_enable}
.csparam half = {dvdd / 2}
.csparam supply = {vdd}
.include benches/harness.sp
.model logic_model d_cosim simulation="ivlng" sim_args=["alfin_cosim.vvp"] delay=100p

* starting state of the holds
.param hold_a = {seed_state > 0 ? 0.45 : 0}
.param hold_b = {seed_state > 0 ? 0.15 : 0}
.ic v(xchip.xcore.xhold.xa.top1)={hold_a} v(xchip.xcore.xhold.xa.top2)={hold_a}
+ v(xchip.xcore.xhold.xb.top1)={hold_b} v(xchip.xcore.xhold.xb.top2)={hold_b}
+ v(xchip.xcore.xhold.xa.bottom1)=0 v(xchip.xcore.xhold.xa.bottom2)=0
+ v(xchip.xcore.xhold.xb.bottom1)=0 v(xchip.xcore.xhold.xb.bottom2)=0

* a 2 ns limit on the step keeps the first held values within 0.1 mV of a 1 ns limit, and
* takes a fifth off the run
.tran 1n {t_stop} 0 2n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk ready bit fail q preset i(vvdda) xchip.y xchip.x xchip.vref xchip.vshift
run
wrdata whole.dat v(clk) v(ready) v(bit)
wrdata whole_map.dat v(clk) v(q) v(fail) v(xchip.x) v(xchip.y) v(xchip.vref) v(preset)

* a measure that finds nothing keeps its old value, so each is checked against a marker
let ready_rise = -1
meas tran ready_rise when v(ready)=$&half rise=1
if ready_rise lt 0
  echo "error: ready never rose"
  quit 1
end

let fail_peak = -1
meas tran fail_peak max v(fail)
if fail_peak lt -0.5
  echo "error: no maximum of fail"
  quit 1
end
let fail_seen = fail_peak gt $&half

* bits before ready, from the first clock edge up to just ahead of the edge that raised
* ready, since bit and ready rise together on that edge. Before the first edge the
* simulated flops are unknown, which the bridge shows at mid-rail; the enable clear holds
* them at 0 in silicon, and the reset test of the logic covers it
let early_peak = -1
let early_end = ready_rise - 5n
meas tran early_peak max v(bit) from=300n to=$&early_end
if early_peak lt -0.5
  echo "error: no maximum of bit before ready"
  quit 1
end
let early_bits = early_peak gt $&half

* mean vdda power over the 128 iterations after ready
let t_last = ready_rise + 64u
let ivdda_mean = 1
meas tran ivdda_mean avg i(vvdda) from=$&ready_rise to=$&t_last
if ivdda_mean gt 0
  echo "error: no mean vdda current over the 128 iterations"
  quit 1
end
let power_uw = -1e6 * ivdda_mean * $&supply

* vshift at the first role change, where preset falls, against its value at the end; asleep
* the ladder's taps float up to vdda
let preset_fall = -1
meas tran preset_fall when v(preset)=$&half fall=1
if preset_fall lt 0
  echo "error: preset never fell"
  quit 1
end
* both just ahead of a falling edge, where the lift of the last role change has recovered
let t_first = preset_fall - 5n
let t_quiet = t_last + 240n
meas tran vshift_first find v(xchip.vshift) at=$&t_first
meas tran vshift_last find v(xchip.vshift) at=$&t_quiet
let vshift_error_mv = 1e3 * (vshift_first - vshift_last)
let t_ready_us = 1e6 * (ready_rise - $&t_enable)

print t_ready_us fail_seen early_bits power_uw vshift_error_mv
.endc
.end
