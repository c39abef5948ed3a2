* Leak bench: supply current in power-down
.include $ROOT/cells/ring.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/malrit.spice
.include $ROOT/build/logic/malrit_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* enable, inputs and clock held low through 50 ohm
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

xdut vdd vss en clk start stop ready valid code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
+ code_8 code_9 over malrit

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
