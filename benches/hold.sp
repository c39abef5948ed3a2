* Hold bench: a long wait in ARMED against a short one
.include $ROOT/cells/ring.spice
.include $ROOT/cells/core.spice
.include $ROOT/build/logic/logic_cosim.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The control clock is held low, so the arming is driven here. The counter and the TSPC
* see exactly what they see in ARMED: rst_n low on fired, and a resting ring tap. The
* logic runs in Icarus, since only the counter acts and the wait is long.
.param wait=20u
vvdd vddv 0 {vdd}
vvss vss 0 0
varm arm_src 0 pwl(0 0 5n 0 5.05n {vdd})
rarm arm_src arm 50
vstart start_src 0 pwl(0 0 {5n + wait} 0 {5.05n + wait} {vdd} {5.55n + wait} {vdd} {5.6n + wait} 0)
rstart start_src start 50
vstop stop_src 0 pwl(0 0 {5.9n + wait} 0 {5.95n + wait} {vdd} {6.45n + wait} {vdd} {6.5n + wait} 0)
rstop stop_src stop 50
vclk clk 0 0
vgood rail_good 0 0

xpulse start stop arm fired stopped pulse_n vddv vss pulse_latch
xcore pulse_n arm fired bit0 bit0_n vddv vss core
xlogic clk rail_good fired stopped bit0_n logic_arm ready valid latch_en over_d
+ code_hi_0 code_hi_1 code_hi_2 code_hi_3 code_hi_4 code_hi_5 code_hi_6 code_hi_7 code_hi_8
+ vddv vss malrit_logic

.control
set num_threads=1
save v(vddv) v(bit0) v(code_hi_0) v(code_hi_1) v(code_hi_2) v(code_hi_3) v(code_hi_4) v(code_hi_5) v(code_hi_6) v(code_hi_7) v(code_hi_8)

* pass count after the long wait, read 0.6 us after the start
tran 1n 20.6u 0 1n
let half = v(vddv)[0] / 2
let long = v(bit0)[length(v(bit0)) - 1] gt half
let weight = 2
foreach bit 0 1 2 3 4 5 6 7 8
  let long = long + weight * (v(code_hi_$bit)[length(v(bit0)) - 1] gt half)
  let weight = weight * 2
end
set long_code = "$&long"

* the same after a 20 ns wait
alterparam wait = 20n
reset
tran 1n 0.62u 0 1n
let half = v(vddv)[0] / 2
let short = v(bit0)[length(v(bit0)) - 1] gt half
let weight = 2
foreach bit 0 1 2 3 4 5 6 7 8
  let short = short + weight * (v(code_hi_$bit)[length(v(bit0)) - 1] gt half)
  let weight = weight * 2
end

let code_long = $long_code
let code_short = short
let hold_code_error = abs(code_long - code_short)
print code_long code_short hold_code_error
rusage time
.endc
.end
