* Leak bench: supply current in power-down
.include $ROOT/cells/ring.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/malrit.spice
.include $ROOT/build/logic/malrit_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable, start, stop and clock held low through 50 ohm
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_src 0 0
ren en_src en 50
vclk clk_src 0 0
rclk clk_src clk 50
vstart start_src 0 0
rstart start_src start 50
vstop stop_src 0 0
rstop stop_src stop 50

* Hold the trim at the default code, because the host's trim register keeps driving
* the pins in power-down. Each pin reaches only gates on the unpowered rail.
.param trim_code=128
vtrim_0 trim_0_src 0 {vdd*(floor(trim_code/1)-2*floor(trim_code/2))}
rtrim_0 trim_0_src trim_0 50
vtrim_1 trim_1_src 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
rtrim_1 trim_1_src trim_1 50
vtrim_2 trim_2_src 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
rtrim_2 trim_2_src trim_2 50
vtrim_3 trim_3_src 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
rtrim_3 trim_3_src trim_3 50
vtrim_4 trim_4_src 0 {vdd*(floor(trim_code/16)-2*floor(trim_code/32))}
rtrim_4 trim_4_src trim_4 50
vtrim_5 trim_5_src 0 {vdd*(floor(trim_code/32)-2*floor(trim_code/64))}
rtrim_5 trim_5_src trim_5 50
vtrim_6 trim_6_src 0 {vdd*(floor(trim_code/64)-2*floor(trim_code/128))}
rtrim_6 trim_6_src trim_6 50
vtrim_7 trim_7_src 0 {vdd*(floor(trim_code/128)-2*floor(trim_code/256))}
rtrim_7 trim_7_src trim_7 50

xdut vdd vss en clk start stop ready valid code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
+ code_8 code_9 over trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_7 malrit

.control
set num_threads=1
save i(vvdd) v(xdut.vddv)
tran 1n 2u 0 20n

* two windows, so that a current still settling shows
meas tran early avg i(vvdd) from=1u to=1.5u
meas tran late avg i(vvdd) from=1.5u to=2u
meas tran rail_v find v(xdut.vddv) at=2u
let idd_na = -late * 1e9
let settling_pct = 100 * abs(late - early) / abs(late)
print idd_na settling_pct rail_v
rusage time
.endc
.end
