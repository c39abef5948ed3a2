* Ring bench: shrink per pass at the trimmed code, trim range and loop delay of the core
.include $ROOT/cells/ring.spice
.include $ROOT/cells/core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Every node also keeps a 1e13 ohm shunt, which draws 0.1 pA a volt against nanoamperes of
* device leakage, as the decks did before the operating point guess below was added.
.option rshunt=1e13

* supplies
.param vsup={vdd}
.param code=0
vvdd vddv 0 {vsup}
vvss vss 0 0
* clear, release and a 1.6 ns pulse, each through 50 ohm with 50 ps edges
vclear clear_src 0 pwl(0 0 5n 0 5.05n {vsup})
rclear clear_src clear_n 50
vfired fired_src 0 pwl(0 0 8n 0 8.05n {vsup})
rfired fired_src fired 50
vpulse pulse_src 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 11.65n 0 11.7n {vsup})
rpulse pulse_src pulse_n 50

* trim word, binary bits 0 to 3 and the thermometer of bits 4 to 7, as the control decodes it
vsel0 sel_0 0 {vsup*(floor(code/1)-2*floor(code/2))}
vsel1 sel_1 0 {vsup*(floor(code/2)-2*floor(code/4))}
vsel2 sel_2 0 {vsup*(floor(code/4)-2*floor(code/8))}
vsel3 sel_3 0 {vsup*(floor(code/8)-2*floor(code/16))}
vsel4 sel_4 0 {code >= 16 ? vsup : 0}
vsel5 sel_5 0 {code >= 32 ? vsup : 0}
vsel6 sel_6 0 {code >= 48 ? vsup : 0}
vsel7 sel_7 0 {code >= 64 ? vsup : 0}
vsel8 sel_8 0 {code >= 80 ? vsup : 0}
vsel9 sel_9 0 {code >= 96 ? vsup : 0}
vsel10 sel_10 0 {code >= 112 ? vsup : 0}
vsel11 sel_11 0 {code >= 128 ? vsup : 0}
vsel12 sel_12 0 {code >= 144 ? vsup : 0}
vsel13 sel_13 0 {code >= 160 ? vsup : 0}
vsel14 sel_14 0 {code >= 176 ? vsup : 0}
vsel15 sel_15 0 {code >= 192 ? vsup : 0}
vsel16 sel_16 0 {code >= 208 ? vsup : 0}
vsel17 sel_17 0 {code >= 224 ? vsup : 0}
vsel18 sel_18 0 {code >= 240 ? vsup : 0}

xcore pulse_n clear_n fired bit0 bit0_n ring_level sel_0 sel_1 sel_2 sel_3 sel_4 sel_5 sel_6 sel_7 sel_8 sel_9 sel_10 sel_11 sel_12 sel_13 sel_14 sel_15 sel_16 sel_17 sel_18 vddv vss core

* counter and output latch inputs that the core drives in the macro
xload0 bit0_load bit0 vddv vss sg13g2_inv_1
xload1 bit0_n_load bit0_n vddv vss sg13g2_inv_1
xload2 ring_level_load ring_level vddv vss sg13g2_inv_1

* start the operating point from the cleared ring
* Found from scratch, the operating point needed source stepping on every run and failed on some
* mismatch seeds even with a node shunt. Node n(k) is guessed at its level under the clear, low
* for even k and high for odd k, and n8, n9, n41 and n42 carry the core's names.
.nodeset v(xcore.xring.n0)=0 v(xcore.xring.n1)={vsup} v(xcore.xring.n2)=0 v(xcore.xring.n3)={vsup}
.nodeset v(xcore.xring.n4)=0 v(xcore.xring.n5)={vsup} v(xcore.xring.n6)=0 v(xcore.xring.n7)={vsup}
.nodeset v(xcore.tap)=0 v(xcore.tap_pair)={vsup} v(xcore.xring.n10)=0 v(xcore.xring.n11)={vsup}
.nodeset v(xcore.xring.n12)=0 v(xcore.xring.n13)={vsup} v(xcore.xring.n14)=0 v(xcore.xring.n15)={vsup}
.nodeset v(xcore.xring.n16)=0 v(xcore.xring.n17)={vsup} v(xcore.xring.n18)=0 v(xcore.xring.n19)={vsup}
.nodeset v(xcore.xring.n20)=0 v(xcore.xring.n21)={vsup} v(xcore.xring.n22)=0 v(xcore.xring.n23)={vsup}
.nodeset v(xcore.xring.n24)=0 v(xcore.xring.n25)={vsup} v(xcore.xring.n26)=0 v(xcore.xring.n27)={vsup}
.nodeset v(xcore.xring.n28)=0 v(xcore.xring.n29)={vsup} v(xcore.xring.n30)=0 v(xcore.xring.n31)={vsup}
.nodeset v(xcore.xring.n32)=0 v(xcore.xring.n33)={vsup} v(xcore.xring.n34)=0 v(xcore.xring.n35)={vsup}
.nodeset v(xcore.xring.n36)=0 v(xcore.xring.n37)={vsup} v(xcore.xring.n38)=0 v(xcore.xring.n39)={vsup}
.nodeset v(xcore.xring.n40)=0 v(xcore.level_pair)={vsup} v(xcore.level_node)=0 v(xcore.xring.n43)={vsup}
.nodeset v(xcore.xring.n44)=0 v(xcore.xring.n45)={vsup} v(xcore.xring.n46)=0 v(xcore.xring.n47)={vsup}
.nodeset v(xcore.xring.n48)=0 v(xcore.xring.n49)={vsup} v(xcore.xring.n50)=0 v(xcore.xring.n51)={vsup}
.nodeset v(xcore.xring.n52)=0 v(xcore.xring.n53)={vsup} v(xcore.xring.n54)=0 v(xcore.xring.n55)={vsup}
.nodeset v(xcore.xring.n56)=0 v(xcore.xring.n57)={vsup} v(xcore.xring.n58)=0 v(xcore.xring.n59)={vsup}
.nodeset v(xcore.xring.n60)=0 v(xcore.xring.n61)={vsup} v(xcore.xring.n62)=0 v(xcore.xring.n63)={vsup}

.control
set num_threads=1
* target of the trim search in ps, a line that benches/macro.py rewrites for other targets
set target_ps = 14
save v(xcore.xring.n16) v(vddv)

* r and loop delay at code 0
alterparam code = 0
reset
tran 20p 70n 0 20p
let th = v(vddv)[0] / 2
meas tran width_a trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran width_b trig v(xcore.xring.n16) val=$&th rise=8 targ v(xcore.xring.n16) val=$&th fall=8
meas tran arrival_a when v(xcore.xring.n16)=$&th rise=2
meas tran arrival_b when v(xcore.xring.n16)=$&th rise=8
let r_low = (width_a - width_b) / 6 * 1e12
let loop_low = (arrival_b - arrival_a) / 6 * 1e9
set r_low_s = "$&r_low"
set loop_low_s = "$&loop_low"
* the later runs stop after the eighth fall with a margin, from the loop of this run
let tstop = (13 + 8 * loop_low) * 1e-9
set tstop_s = "$&tstop"

* r and loop delay at code 255
alterparam code = 255
reset
tran 20p $tstop_s 0 20p
let th = v(vddv)[0] / 2
meas tran width_a trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran width_b trig v(xcore.xring.n16) val=$&th rise=8 targ v(xcore.xring.n16) val=$&th fall=8
meas tran arrival_a when v(xcore.xring.n16)=$&th rise=2
meas tran arrival_b when v(xcore.xring.n16)=$&th rise=8
let r_high = (width_a - width_b) / 6 * 1e12
let loop_high = (arrival_b - arrival_a) / 6 * 1e9
set r_high_s = "$&r_high"
set loop_high_s = "$&loop_high"

* first code, on the line through codes 0 and 255
let target = $target_ps
let r_low = $r_low_s
let r_high = $r_high_s
let first = floor(255 * (target - r_low) / (r_high - r_low) + 0.5)
if first lt 0
  let first = 0
end
if first gt 255
  let first = 255
end
set first_s = "$&first"
alterparam code = $first_s
reset
tran 20p $tstop_s 0 20p
let th = v(vddv)[0] / 2
meas tran width_a trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
meas tran width_b trig v(xcore.xring.n16) val=$&th rise=8 targ v(xcore.xring.n16) val=$&th fall=8
let r_first = (width_a - width_b) / 6 * 1e12
set r_first_s = "$&r_first"

* second code, on the line through the first code and the end across the target from it
* r is not straight in the code, and on a mismatch seed the first code can miss the target by
* nearly three trim steps. No run is spent when the second code equals the first.
let target = $target_ps
let first = $first_s
let r_first = $r_first_s
let end_code = 255
let r_end = $r_high_s
if r_first gt target
  let end_code = 0
  let r_end = $r_low_s
end
let second = first
if end_code ne first
  if r_end ne r_first
    let second = floor(first + (end_code - first) * (target - r_first) / (r_end - r_first) + 0.5)
  end
end
if second lt 0
  let second = 0
end
if second gt 255
  let second = 255
end
set second_s = "$&second"
set r_second_s = "$r_first_s"
if second ne first
  alterparam code = $second_s
  reset
  tran 20p $tstop_s 0 20p
  let th = v(vddv)[0] / 2
  meas tran width_a trig v(xcore.xring.n16) val=$&th rise=2 targ v(xcore.xring.n16) val=$&th fall=2
  meas tran width_b trig v(xcore.xring.n16) val=$&th rise=8 targ v(xcore.xring.n16) val=$&th fall=8
  let r_second = (width_a - width_b) / 6 * 1e12
  set r_second_s = "$&r_second"
end

* earlier plots' vectors are out of scope, so the values come back from variables
let resolution_first_ps = $r_first_s
let trim_first_code = $first_s
let resolution_second_ps = $r_second_s
let trim_second_code = $second_s

* keep the nearer of the two codes
* The step of a single code can differ from the mean step by a third or more, so the second
* code can land further from the target than the first.
let resolution_ps = resolution_second_ps
let trim_code = trim_second_code
if abs(resolution_first_ps - $target_ps) lt abs(resolution_second_ps - $target_ps)
  let resolution_ps = resolution_first_ps
  let trim_code = trim_first_code
end
let trim_low_ps = $r_low_s
let trim_high_ps = $r_high_s
let trim_step_ps = (trim_high_ps - trim_low_ps) / 255
let trim_residual_steps = abs(resolution_ps - $target_ps) / trim_step_ps
* r at the default code 128, interpolated between codes 0 and 255, not simulated
let untrimmed_interpolated_ps = trim_low_ps + (trim_high_ps - trim_low_ps) * 128 / 255
print resolution_ps trim_code trim_low_ps trim_high_ps trim_step_ps untrimmed_interpolated_ps
print resolution_first_ps trim_first_code resolution_second_ps trim_second_code trim_residual_steps
let loop_ns = $loop_low_s
print loop_ns
let loop_ns = $loop_high_s
print loop_ns
rusage time
.endc
.end
