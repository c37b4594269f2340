alfin-chaos sleep current

.param t_enable = 1u
.param t_disable = 6u
.include benches/harness.sp
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/alfin_cosim.vvp"] delay=100p

.tran 1n 30u

.control
set num_threads=1
save i(vvdda) wake
run

* wake must have risen and fallen, or the footers were never exercised
meas tran wake_peak max v(wake) from=0 to=6u
meas tran wake_last find v(wake) at=25u
if wake_peak lt 0.9
  echo "error: wake never rose"
  quit 1
end
if wake_last gt 0.1
  echo "error: wake still high in sleep"
  quit 1
end

* a measure that finds nothing keeps its old value
let isleep = 1
meas tran isleep avg i(vvdda) from=25u to=30u
if isleep gt 0.5
  echo "error: no mean vdda current in sleep"
  quit 1
end
let i_sleep_na = -1e9 * isleep
print i_sleep_na
.endc
.end
