* ------------------------------------------------------------------------------
* power.sp      supply ramp and idle power at the recorded code
* ------------------------------------------------------------------------------

.include ../trim/codes.spice
.include fixture.spice

v_src_p  src_p  0  0
v_src_n  src_n  0  0

* ---------------------------------------------------------------- ramp
* The supply rises from zero in 200 ns, so the bias must start by itself and
* the idle current is read at the end of a transient, not from an operating point.
.control
option num_threads=1
alterparam supply_start = 0
alterparam supply_ramp = 200n
reset
tran 1n 1u 0 1n
let supply = v(vdd)
let current = -i(vdd)
meas tran idle_a avg current from=900n to=1u
meas tran supply_v avg supply from=900n to=1u
let power_mw = 1000 * idle_a * supply_v
let idle_ma = 1000 * idle_a
echo "idle_ma = $&idle_ma"
echo "power_mw = $&power_mw"
.endc

.end
