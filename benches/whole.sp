alfin-chaos whole circuit with its logic

* tools/whole.tcl runs this deck once for each seed, with the models, the cells and
* .param seed_state ahead of it, in a folder that holds the compiled logic

.include circuits/chaos_core.sp
.include circuits/alfin_chaos.sp
.include benches/trim.sp

.param period = 500n
.param t_enable = 1u
.param t_stop = 112u
.csparam t_enable = {t_enable}
.csparam half = {dvdd / 2}
.csparam supply = {vdd}

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1

* clock, rising 0.25 us + k * 0.5 us
vclk clk_source 0 pulse(0 {dvdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 500
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 2n} {dvdd})
renable enable_source enable 1k

* trim pins, static
vt0 t0_source 0 {dvdd * (trim_code - 2 * floor(trim_code / 2))}
vt1 t1_source 0 {dvdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 t2_source 0 {dvdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 t3_source 0 {dvdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
rt0 t0_source t0 10k
rt1 t1_source t1 10k
rt2 t2_source t2 10k
rt3 t3_source t3 10k

xchip vdda dvdd 0 enable clk t0 t1 t2 t3 enable_logic clk_logic
+ wake trk_a trk_b sel_a sel_b lift_a lift_b lclk q alfin_chaos

* logic
ain [clk_logic enable_logic q] [clk_d enable_d q_d] to_logic
.model to_logic adc_bridge in_low={dvdd / 2} in_high={dvdd / 2} rise_delay=20p fall_delay=20p
alogic [clk_d enable_d q_d]
+ [wake_d trk_a_d trk_b_d sel_a_d sel_b_d lift_a_d lift_b_d lclk_d bit_d ready_d fail_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["alfin_cosim.vvp"] delay=100p
aout [wake_d trk_a_d trk_b_d sel_a_d sel_b_d lift_a_d lift_b_d lclk_d bit_d ready_d fail_d]
+ [wake_out trk_a_out trk_b_out sel_a_out sel_b_out lift_a_out lift_b_out lclk_out bit ready fail]
+ from_logic
.model from_logic dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd / 2} t_rise=0.3n t_fall=0.3n

* logic output drive, about a small standard cell
rwake wake_out wake 2k
rtrk_a trk_a_out trk_a 2k
rtrk_b trk_b_out trk_b 2k
rsel_a sel_a_out sel_a 2k
rsel_b sel_b_out sel_b 2k
rlift_a lift_a_out lift_a 2k
rlift_b lift_b_out lift_b 2k
rlclk lclk_out lclk 2k

* starting state of the holds
.param hold_a = {seed_state > 0 ? 0.45 : 0}
.param hold_b = {seed_state > 0 ? 0.15 : 0}
.ic v(xchip.xcore.xhold.xa.top)={hold_a} v(xchip.xcore.xhold.xb.top)={hold_b}
+ v(xchip.xcore.xhold.xa.bottom)=0 v(xchip.xcore.xhold.xb.bottom)=0

.tran 1n {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk ready bit fail i(vvdda) xchip.y xchip.x
run

* a measure that finds nothing keeps its old value, so each is checked against a marker
let ready_rise = -1
meas tran ready_rise when v(ready)=$&half rise=1
if ready_rise lt 0
  echo "error: ready never rose"
  quit 1
end

meas tran fail_peak max v(fail)
let fail_seen = fail_peak gt $&half

* bits before ready, up to the edge that raised it
let early_peak = -1
meas tran early_peak max v(bit) from=0 to=$&ready_rise
let early_bits = early_peak gt $&half

* mean vdda power over the 128 iterations after ready
let t_last = ready_rise + 64u
meas tran ivdda_mean avg i(vvdda) from=$&ready_rise to=$&t_last
let power_uw = -1e6 * ivdda_mean * $&supply
let t_ready_us = 1e6 * (ready_rise - $&t_enable)

print t_ready_us fail_seen early_bits power_uw
wrdata whole.dat v(clk) v(ready) v(bit)
.endc
.end
