* chip, supplies, clock, trim pins and logic, shared by the benches that run the logic
* the deck sets t_enable and t_disable and defines logic_model, the d_cosim model

.include circuits/alfin_chaos.sp
.include benches/trim.sp

.param period = 500n

* supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 1

* clock, rising at 0.25 us + k * 0.5 us
vclk clk_source 0 pulse(0 {dvdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
rclk clk_source clk 500
venable enable_source 0 pwl(0 0 {t_enable} 0 {t_enable + 2n} {dvdd} {t_disable} {dvdd} {t_disable + 2n} 0)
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
+ wake trk_a trk_b sel_a sel_b lift_a lift_b preset lclk q alfin_chaos

* logic
ain [clk_logic enable_logic q] [clk_d enable_d q_d] to_logic
.model to_logic adc_bridge in_low={dvdd / 2} in_high={dvdd / 2} rise_delay=20p fall_delay=20p
alogic [clk_d enable_d q_d]
+ [wake_d trk_a_d trk_b_d sel_a_d sel_b_d lift_a_d lift_b_d preset_d lclk_d bit_d ready_d fail_d] logic_model
aout [wake_d trk_a_d trk_b_d sel_a_d sel_b_d lift_a_d lift_b_d preset_d lclk_d bit_d ready_d fail_d]
+ [wake_out trk_a_out trk_b_out sel_a_out sel_b_out lift_a_out lift_b_out preset_out lclk_out bit ready fail]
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
rpreset preset_out preset 2k
rlclk lclk_out lclk 2k
