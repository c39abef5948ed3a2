* Supply bench: shrink per pass at the two supply ends
.include $ROOT/cells/ring.spice
.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
.param vsup={vdd}
vvdd vddv 0 {vsup}

* supply ends, read back by the control block
vlow supply_low 0 {vdd_min}
vhigh supply_high 0 {vdd_max}
vvss vss 0 0

* clear, release and a 1 ns pulse, each through 50 ohm with 50 ps edges
vclear clear_src 0 pwl(0 0 5n 0 5.05n {vsup})
rclear clear_src clear_n 50
vfired fired_src 0 pwl(0 0 8n 0 8.05n {vsup})
rfired fired_src fired 50
vpulse pulse_src 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 11.05n 0 11.1n {vsup})
rpulse pulse_src pulse_n 50

xcore pulse_n clear_n fired bit0 bit0_n vddv vss core

* counter and output latch inputs that the core drives in the macro
xload0 bit0_load bit0 vddv vss sg13g2_inv_1
xload1 bit0_n_load bit0_n vddv vss sg13g2_inv_1

.control
set num_threads=1
save v(xcore.xring.n16) v(vddv) v(supply_low) v(supply_high)

* shrink at nominal supply
tran 20p 95n 0 20p
let low = v(supply_low)[0]
let high = v(supply_high)[0]
set low_volts = "$&low"
set high_volts = "$&high"
let th = v(vddv)[0] / 2
meas tran nominal_2 trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran nominal_12 trig v(xcore.xring.n16) val=$&th rise=12 targ v(xcore.xring.n16) val=$&th fall=12
let r_nominal = (nominal_2 - nominal_12) / 10
set r_nominal_s = "$&r_nominal"

* shrink at the low end
alterparam vsup = $low_volts
reset
tran 20p 110n 0 20p
let th = v(vddv)[0] / 2
meas tran low_2 trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran low_12 trig v(xcore.xring.n16) val=$&th rise=12 targ v(xcore.xring.n16) val=$&th fall=12
let r_low = (low_2 - low_12) / 10
set r_low_s = "$&r_low"

* shrink at the high end
alterparam vsup = $high_volts
reset
tran 20p 95n 0 20p
let th = v(vddv)[0] / 2
meas tran high_2 trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran high_12 trig v(xcore.xring.n16) val=$&th rise=12 targ v(xcore.xring.n16) val=$&th fall=12
let r_high = (high_2 - high_12) / 10
set r_high_s = "$&r_high"

* earlier plots' vectors are out of scope, so the values come back from variables
let r_low = $r_low_s
let r_nominal = $r_nominal_s
let r_high = $r_high_s
let resolution_low_ps = r_low * 1e12
let resolution_nominal_ps = r_nominal * 1e12
let resolution_high_ps = r_high * 1e12
let resolution_change_pct = 100 * abs(r_low - r_high) / r_nominal
print resolution_low_ps resolution_nominal_ps resolution_high_ps resolution_change_pct
rusage time
.endc
.end
