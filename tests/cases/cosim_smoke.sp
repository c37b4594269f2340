alfin_logic through d_cosim under Icarus

* clock, 2 MHz with 1 ns edges, rising at 0.1 us + k * 0.5 us
vclk clk_source 0 pulse(0 1.8 100n 1n 1n 249n 500n)
rclk clk_source clk 1k
cclk clk 0 50f

* enable rises at 1 us
venable enable_source 0 pwl(0 0 1u 0 1.001u 1.8)
renable enable_source enable 1k
cenable enable 0 50f

* latch decision
* a seeded uniform draw over 0 to 1.8 V, redrawn 10 ns after each rising edge of clk
.options seed=11
vq q_source 0 trrandom(1 500n 110n 0.9 0.9)
rq q_source q 10k
cq q 0 100f

* logic
ain [clk enable q] [clk_d enable_d q_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=100p fall_delay=100p

alogic [clk_d enable_d q_d] [wake_d trk_a_d trk_b_d sel_a_d sel_b_d lift_a_d lift_b_d preset_d lclk_d bit_d ready_d fail_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["build/rtl/alfin_cosim.vvp"] delay=300p

aout [wake_d trk_a_d trk_b_d sel_a_d sel_b_d lift_a_d lift_b_d preset_d lclk_d bit_d ready_d fail_d]
+ [wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk bit ready fail] from_logic
.model from_logic dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

.options noinit
.tran 1n 45u

.control
set num_threads=1
save wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk ready fail
run

* comparisons are written lt and gt, since < and > redirect output in a control script
* a logic that never woke was not run by d_cosim
meas tran wake_peak max v(wake)
if wake_peak lt 0.9
  echo "error: wake never rose, so d_cosim did not run the logic"
  quit 1
end

* bit order
* settle runs from the edge at 1.6 us to the edge at 3.6 us, with both holds on vstart; hold A
* is the source in the first test clock and hold B in the next
let order_errors = 0
foreach time 1.9u 3.4u
  foreach signal wake preset
    meas tran level find v($signal) at=$time
    let order_errors = order_errors + (level lt 0.9)
  end
  foreach signal sel_a sel_b trk_a trk_b lift_a lift_b lclk
    meas tran level find v($signal) at=$time
    let order_errors = order_errors + (level gt 0.9)
  end
end
foreach signal wake lclk
  meas tran level find v($signal) at=3.7u
  let order_errors = order_errors + (level lt 0.9)
end
foreach signal preset sel_a sel_b trk_a trk_b lift_a lift_b
  meas tran level find v($signal) at=3.7u
  let order_errors = order_errors + (level gt 0.9)
end
foreach signal wake sel_a trk_b lift_a
  meas tran level find v($signal) at=3.9u
  let order_errors = order_errors + (level lt 0.9)
end
foreach signal preset sel_b trk_a lift_b lclk
  meas tran level find v($signal) at=3.9u
  let order_errors = order_errors + (level gt 0.9)
end
foreach signal wake lclk lift_a
  meas tran level find v($signal) at=4.2u
  let order_errors = order_errors + (level lt 0.9)
end
foreach signal preset sel_a sel_b trk_a trk_b lift_b
  meas tran level find v($signal) at=4.2u
  let order_errors = order_errors + (level gt 0.9)
end
foreach signal sel_b trk_a lift_b
  meas tran level find v($signal) at=4.4u
  let order_errors = order_errors + (level lt 0.9)
end
foreach signal preset sel_a trk_b lift_a lclk
  meas tran level find v($signal) at=4.4u
  let order_errors = order_errors + (level gt 0.9)
end

* preset high for exactly the four settle clocks
let preset_high = -1
meas tran preset_high trig v(preset) val=0.9 rise=1 targ v(preset) val=0.9 fall=1
let order_errors = order_errors + (abs(preset_high - 2u) gt 5n)
echo "order_errors = $&order_errors"

meas tran ready_peak max v(ready)
if ready_peak lt 0.9
  echo "error: ready never rose"
  quit 1
end
meas tran ready_rise when v(ready)=0.9 rise=1
let t_ready_us = (ready_rise - 1u) * 1e6
echo "t_ready_us = $&t_ready_us"

meas tran fail_peak max v(fail)
let fail_seen = fail_peak gt 0.9
echo "fail_seen = $&fail_seen"

if order_errors gt 0
  quit 1
end
.endc
.end
