* Wake bench: enable to ready, with the rail settled and the ring cleared
.include $ROOT/cells/ring.spice
.include $ROOT/cells/core.spice
.include $ROOT/cells/malrit.spice
.include $ROOT/build/logic/malrit_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply, enable at 2 ns and the 200 MHz clock, through 50 ohm with 50 ps edges
vvdd vdd 0 {vdd}
vvss vss 0 0
ven en_src 0 pwl(0 0 2n 0 2.05n {vdd})
ren en_src en 50
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclk clk_src clk 50
vstart start 0 0
vstop stop 0 0

* trim at the default code through 50 ohm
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

* receiver pin loads
cload_ready ready 0 5f
cload_valid valid 0 5f
cload_over over 0 5f
cload_code code_0 code_1 5f

* solve with KLU, because Sparse 1.3 factors slowly once the trim selects tie the logic to the ring
.option klu

.control
set num_threads=1
* start from every node at 0 V, since the powered-down operating point does not converge at ss -40 C
save v(en) v(ready) v(xdut.vddv) v(xdut.xcore.xring_n16) v(xdut.xcore.xring_n47)
tran 50p 100n 0 50p uic
let th = v(en)[length(v(en)) - 1] / 2
let vdd_final = v(en)[length(v(en)) - 1]
meas tran enable_at when v(en)=$&th rise=1
meas tran ready_at when v(ready)=$&th rise=1
let wake_ns = (ready_at - enable_at) * 1e9

* rail error at ready, and any ring edge after it
meas tran rail_at_ready find v(xdut.vddv) at=$&ready_at
let rail_error_pct = 100 * (vdd_final - rail_at_ready) / vdd_final
let after = ready_at + 30e-9
meas tran arc_a_high max v(xdut.xcore.xring_n16) from=$&ready_at to=$&after
meas tran arc_a_low min v(xdut.xcore.xring_n16) from=$&ready_at to=$&after
meas tran arc_b_high max v(xdut.xcore.xring_n47) from=$&ready_at to=$&after
meas tran arc_b_low min v(xdut.xcore.xring_n47) from=$&ready_at to=$&after
let ring_swing_v = max(arc_a_high - arc_a_low, arc_b_high - arc_b_low)
print wake_ns rail_error_pct ring_swing_v
rusage time
.endc
.end
