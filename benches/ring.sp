* Ring bench: shrink per pass and loop delay of the core
.include $ROOT/cells/ring.spice
.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vvdd vddv 0 {vdd}
vvss vss 0 0

* clear, release and a 1 ns pulse, each through 50 ohm with 50 ps edges
vclear clear_src 0 pwl(0 0 5n 0 5.05n {vdd})
rclear clear_src clear_n 50
vfired fired_src 0 pwl(0 0 8n 0 8.05n {vdd})
rfired fired_src fired 50
vpulse pulse_src 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 11.05n 0 11.1n {vdd})
rpulse pulse_src pulse_n 50

xcore pulse_n clear_n fired bit0 bit0_n vddv vss core

* counter and output latch inputs that the core drives in the macro
xload0 bit0_load bit0 vddv vss sg13g2_inv_1
xload1 bit0_n_load bit0_n vddv vss sg13g2_inv_1

.control
set num_threads=1
save v(xcore.xring.n16) v(vddv)
tran 20p 95n 0 20p

* pass widths and arrival times mid-arc, at half supply
let th = v(vddv)[0] / 2
meas tran width_2 trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran width_12 trig v(xcore.xring.n16) val=$&th rise=12 targ v(xcore.xring.n16) val=$&th fall=12
meas tran arrival_2 when v(xcore.xring.n16)=$&th rise=2
meas tran arrival_12 when v(xcore.xring.n16)=$&th rise=12
let resolution_ps = (width_2 - width_12) / 10 * 1e12
let loop_ns = (arrival_12 - arrival_2) / 10 * 1e9
print resolution_ps loop_ns
rusage time
.endc
.end
