Output latch block testbench

* Set the corner
* Edit these three lines together: mos_tt 1.2 27, mos_ss 1.08 -40, mos_ff 1.32 85.
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2
.temp 27

.include ../../cells/output_latch.spice
.option method=gear reltol=1e-4

* Drive the supplies
* vddv follows the header until 45 ns, collapses to 0 V, and from 210 ns floats
* near mid-level through 100 kohm.
vsupply vdd_source 0 {vsup}
vsense vdd_source vdd 0
vrail rail_source 0 pwl(0 {vsup} 45n {vsup} 50n 0 200n 0 205n {vsup/2})
rrail rail_source vddv r={time < 210n ? 1 : 100e3}

* Drive the data
* Pattern A (code 677, over and ready high) from 10 to 25 ns, its complement
* before and after. The gated domain's outputs fall at 45 ns and sit at mid-level
* from 200 ns.
vd_0 d_0_source 0 pwl(0 0 10n 0 10.05n {vsup} 25n {vsup} 25.05n 0 200n 0 200.05n {vsup/2})
rd_0 d_0_source d_0 50
vd_1 d_1_source 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 25n 0 25.05n {vsup} 45n {vsup} 45.05n 0 200n 0 200.05n {vsup/2})
rd_1 d_1_source d_1 50
vd_2 d_2_source 0 pwl(0 0 10n 0 10.05n {vsup} 25n {vsup} 25.05n 0 200n 0 200.05n {vsup/2})
rd_2 d_2_source d_2 50
vd_3 d_3_source 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 25n 0 25.05n {vsup} 45n {vsup} 45.05n 0 200n 0 200.05n {vsup/2})
rd_3 d_3_source d_3 50
vd_4 d_4_source 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 25n 0 25.05n {vsup} 45n {vsup} 45.05n 0 200n 0 200.05n {vsup/2})
rd_4 d_4_source d_4 50
vd_5 d_5_source 0 pwl(0 0 10n 0 10.05n {vsup} 25n {vsup} 25.05n 0 200n 0 200.05n {vsup/2})
rd_5 d_5_source d_5 50
vd_6 d_6_source 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 25n 0 25.05n {vsup} 45n {vsup} 45.05n 0 200n 0 200.05n {vsup/2})
rd_6 d_6_source d_6 50
vd_7 d_7_source 0 pwl(0 0 10n 0 10.05n {vsup} 25n {vsup} 25.05n 0 200n 0 200.05n {vsup/2})
rd_7 d_7_source d_7 50
vd_8 d_8_source 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 25n 0 25.05n {vsup} 45n {vsup} 45.05n 0 200n 0 200.05n {vsup/2})
rd_8 d_8_source d_8 50
vd_9 d_9_source 0 pwl(0 0 10n 0 10.05n {vsup} 25n {vsup} 25.05n 0 200n 0 200.05n {vsup/2})
rd_9 d_9_source d_9 50
vover_d over_d_source 0 pwl(0 0 10n 0 10.05n {vsup} 25n {vsup} 25.05n 0 200n 0 200.05n {vsup/2})
rover_d over_d_source over_d 50
vready_d ready_d_source 0 pwl(0 0 10n 0 10.05n {vsup} 25n {vsup} 25.05n 0 200n 0 200.05n {vsup/2})
rready_d ready_d_source ready_d 50
vvalid_d valid_d_source 0 pwl(0 {vsup} 10n {vsup} 10.05n 0 25n 0 25.05n {vsup} 45n {vsup} 45.05n 0 200n 0 200.05n {vsup/2})
rvalid_d valid_d_source valid_d 50

* Drive latch_en and en
vlatch_en latch_en_source 0 pwl(0 {vsup} 20n {vsup} 20.05n 0 200n 0 200.05n {vsup/2})
rlatch_en latch_en_source latch_en 50
ven en_source 0 pwl(0 {vsup} 40n {vsup} 40.05n 0)
ren en_source en 50

* Place the latch
xdut d_0 d_1 d_2 d_3 d_4 d_5 d_6 d_7 d_8 d_9 over_d ready_d valid_d latch_en en
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 over ready valid vdd vddv 0 output_latch

* Load the outputs off the macro
cload_code_0 code_0 0 10f
cload_code_1 code_1 0 10f
cload_code_2 code_2 0 10f
cload_code_3 code_3 0 10f
cload_code_4 code_4 0 10f
cload_code_5 code_5 0 10f
cload_code_6 code_6 0 10f
cload_code_7 code_7 0 10f
cload_code_8 code_8 0 10f
cload_code_9 code_9 0 10f
cload_over over 0 10f
cload_ready ready 0 10f
cload_valid valid 0 10f

.control
set num_threads=1
save v(d_0) v(en) v(vdd) v(vddv) v(xdut.code_0_held) i(vsense)
foreach out code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 over ready valid
  save v($out)
end
echo "output_latch_tb: data, hold and clamp transient"
tran 20p 400n 0 1n

* Preset every measure so that a failed one is caught
let half = 0.5*v(vdd)[0]
let high = 0.9*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let failed = 0
let level_errors = 0
let t_through = -1e30
let t_clamp = -1e30
let i_collapsed = -1e30
let i_collapsed_early = -1e30
let i_floating = -1e30
let i_floating_early = -1e30
let v_rail_floating = -1e30
let v_held_floating = -1e30

* Check data through and hold
* Pattern A must pass at 19 ns and its complement at 9 ns. At 35 ns the latched
* outputs still hold pattern A while ready and valid follow their inputs.
foreach out code_0 code_2 code_5 code_7 code_9 over ready
  let v_a = -1e30
  let v_b = -1e30
  meas tran v_a find v($out) at=19n
  meas tran v_b find v($out) at=9n
  let failed = failed + (v_a lt -1e29) + (v_b lt -1e29)
  let level_errors = level_errors + (v_a lt high) + (v_b gt low)
end
foreach out code_1 code_3 code_4 code_6 code_8 valid
  let v_a = -1e30
  let v_b = -1e30
  meas tran v_a find v($out) at=19n
  meas tran v_b find v($out) at=9n
  let failed = failed + (v_a lt -1e29) + (v_b lt -1e29)
  let level_errors = level_errors + (v_a gt low) + (v_b lt high)
end
foreach out code_0 code_2 code_5 code_7 code_9 over valid
  let v_hold = -1e30
  meas tran v_hold find v($out) at=35n
  let failed = failed + (v_hold lt -1e29)
  let level_errors = level_errors + (v_hold lt high)
end
foreach out code_1 code_3 code_4 code_6 code_8 ready
  let v_hold = -1e30
  meas tran v_hold find v($out) at=35n
  let failed = failed + (v_hold lt -1e29)
  let level_errors = level_errors + (v_hold gt low)
end
meas tran t_through trig v(d_0) val=$&half rise=1 targ v(code_0) val=$&half rise=1

* Check the clamps
* Every output must stay low from 42 ns, with vddv collapsed and then floating.
let clamp_high = 0
foreach out code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 code_8 code_9 over ready valid
  let v_max = -1e30
  meas tran v_max max v($out) from=42n to=400n
  let failed = failed + (v_max lt -1e29)
  if v_max gt clamp_high
    let clamp_high = v_max
  end
end
meas tran t_clamp trig v(en) val=$&half fall=1 targ v(code_0) val=$&half fall=1

* Measure power-down current
meas tran i_collapsed avg i(vsense) from=150n to=200n
meas tran i_collapsed_early avg i(vsense) from=100n to=150n
meas tran i_floating avg i(vsense) from=350n to=400n
meas tran i_floating_early avg i(vsense) from=300n to=350n
meas tran v_rail_floating find v(vddv) at=400n
meas tran v_held_floating find v(xdut.code_0_held) at=400n

* Check the measures
let failed = failed + (t_through lt -1e29) + (t_clamp lt -1e29)
let failed = failed + (i_collapsed lt -1e29) + (i_collapsed_early lt -1e29)
let failed = failed + (i_floating lt -1e29) + (i_floating_early lt -1e29)
let failed = failed + (v_rail_floating lt -1e29) + (v_held_floating lt -1e29)
if failed gt 0
  echo "error: $&failed measurements failed"
  quit 1
end
* Both power-down windows must have settled
let drift = abs(i_collapsed - i_collapsed_early)
if drift gt 1e-9
  if drift gt 0.05 * abs(i_collapsed)
    echo "error: power-down current with vddv collapsed still settling"
    quit 1
  end
end
let drift = abs(i_floating - i_floating_early)
if drift gt 1e-9
  if drift gt 0.05 * abs(i_floating)
    echo "error: power-down current with vddv floating still settling"
    quit 1
  end
end

* Report the figures
echo "output_latch_tb: figures"
let through_ps = t_through * 1e12
let clamp_ps = t_clamp * 1e12
let clamp_high_mv = clamp_high * 1e3
let idd_collapsed_na = i_collapsed * 1e9
let idd_floating_na = i_floating * 1e9
let rail_floating_mv = v_rail_floating * 1e3
let held_floating_mv = v_held_floating * 1e3
echo "level_errors = $&level_errors"
echo "through_ps = $&through_ps"
echo "clamp_ps = $&clamp_ps"
echo "clamp_high_mv = $&clamp_high_mv"
echo "idd_collapsed_na = $&idd_collapsed_na"
echo "idd_floating_na = $&idd_floating_na"
echo "rail_floating_mv = $&rail_floating_mv"
echo "held_floating_mv = $&held_floating_mv"
rusage time

* Fail on a wrong level
if level_errors gt 0
  echo "error: $&level_errors outputs at a wrong level"
  quit 1
end
if clamp_high gt low
  echo "error: an output rose above 10% of vdd while en was low"
  quit 1
end
.endc
.end
