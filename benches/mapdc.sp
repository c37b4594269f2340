alfin-chaos map curve

.include circuits/chaos_core.sp
.include benches/trim.sp
.csparam vdda_volts = {vdd}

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

* core with every switch open, y loaded by the tracking hold's switch and the slicer
vx x 0 0
vopen open 0 0
xcore x y vc vshift vdda_core wake open open open open open open dvdd 0 chaos_core
xladder vdda wake t0 t1 t2 t3 vc vshift vref dvdd 0 vc_ladder
xslicer y vref open q qb dvdd 0 latch

.control
set wr_singlescale
set wr_vecnames
op
let top = ceil(1000 * (vdda_volts + v(vshift))) / 1000
dc vx 0 $&top 0.001
let g = v(y) + v(vshift)
wrdata mapdc.dat g i(vcore)
let vshift_v = v(vshift)[0]
let vc_v = v(vc)[0]
let vref_v = v(vref)[0]
let cliff_v = v(xladder.cliff)[0]
print vshift_v vc_v vref_v cliff_v
op
let iladder_ua = -1e6 * i(vladder)
print iladder_ua
.endc
.end
