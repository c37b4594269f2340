alfin-chaos latch offset

.param vref=0.22 span=0.05 period=500n
.param t_low={10*period} t_top={300*period} t_high={590*period} t_stop={600*period}
.csparam half={dvdd/2}
.csparam t_low={t_low}
.csparam t_top={t_top}
.csparam vref={vref}

* supply and sampling clock
* the hold's drivers let go of the inputs (sample low) for half of every clock
vdvdd dvdd_source 0 {dvdd}
rdvdd dvdd_source dvdd 2
vsample sample_source 0 pulse({dvdd} 0 {period/2} 2n 2n {period/2-2n} {period})
rsample sample_source sample 500

* map output
vramp drive 0 pwl(0 {vref-span} {t_low} {vref-span} {t_top} {vref+span} {t_high} {vref-span} {t_stop} {vref-span})
xrmap drive inp 0 sky130_fd_pr__res_high_po w=0.35 l=300
xcmap inp 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* vref tap
vtap tap_source 0 {vref}
xrtap tap_source inn 0 sky130_fd_pr__res_high_po w=0.35 l=490
xctap inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xdut inp inn sample q qb dvdd 0 latch

* logic input
xcq q 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
xcqb qb 0 sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1
aq [q qb] [bit bitb] tologic
.model tologic adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)

.tran 1n {t_stop}

.control
set num_threads=1
save v(drive) v(tap_source) v(q) v(sample) v(xdut.rst) i(vdvdd)
run

* switching points
let t_up = -1
let t_down = -1
meas tran t_up when v(q)=$&half rise=1 td=$&t_low
meas tran t_down when v(q)=$&half fall=1 td=$&t_top
if t_up lt 0
  echo "error: q never rose on the upward ramp"
  quit 1
end
if t_down lt 0
  echo "error: q never fell on the downward ramp"
  quit 1
end
let difference = v(drive) - v(tap_source)
meas tran up_v find difference at=$&t_up
meas tran down_v find difference at=$&t_down
let offset_mv = 500*(up_v + down_v)
let hysteresis_mv = 1000*(up_v - down_v)
print offset_mv hysteresis_mv

* firing delay and supply current
let fire_s = -1
meas tran fire_s trig v(sample) val=$&half fall=5 targ v(xdut.rst) val=$&half fall=5
if fire_s lt 0
  echo "error: the latch never fired on the fifth clock"
  quit 1
end
let idvdd_a = 1
meas tran idvdd_a avg i(vdvdd) from=$&t_low to=$&t_top
if idvdd_a gt 0
  echo "error: no mean dvdd current"
  quit 1
end
let fire_ns = 1e9*fire_s
let idvdd_ua = -1e6*idvdd_a
print fire_ns idvdd_ua
.endc

.end
