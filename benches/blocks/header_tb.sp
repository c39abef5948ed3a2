Power header block testbench

* Set the corner
* Edit these three lines together: mos_tt 1.2 27, mos_ss 1.08 -40, mos_ff 1.32 85.
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2
.temp 27

.include ../../cells/power_header.spice
.option method=gear reltol=1e-4

* Drive supply and enable
vsupply vdd 0 {vsup}
ven en_source 0 pwl(0 0 5n 0 5.05n {vsup} 95n {vsup} 95.05n 0)
ren en_source en 50

* Place the header
xdut vdd 0 en header_out rail_good power_header
vsense header_out vddv 0

* Load the gated rail
* The discharge device stands for the domain's own leakage in power-down. It holds
* vddv at 0 V, which gives the header its full drain voltage, the worst case.
cdomain vddv 0 5p
iload vddv 0 pwl(0 0 30n 0 30.05n 0.5m 85n 0.5m 85.05n 0)
vdischarge discharge_source 0 pwl(0 {vsup} 5n {vsup} 5.05n 0 95n 0 95.05n {vsup})
rdischarge discharge_source discharge 50
xdischarge vddv discharge 0 0 sg13_lv_nmos w=1u l=0.13u

* Load rail_good like the reset synchroniser
crail_good rail_good 0 5f

.control
set num_threads=1
save v(en) v(vdd) v(vddv) v(rail_good) v(xdut.gate) i(vsense) i(vsupply)
echo "header_tb: wake, load and power-down transient"
tran 0.1n 700n

* Preset every measure so that a failed one is caught
let half = 0.5*v(vdd)[0]
let t_wake = -1e30
let i_inrush = -1e30
let v_rail_at_good = -1e30
let v_supply_at_good = -1e30
let v_gate_at_good = -1e30
let t_good_before_load = -1e30
let v_rail_loaded = -1e30
let v_supply_loaded = -1e30
let v_rail_lowest = -1e30
let t_release = -1e30
let v_good_low_max = -1e30
let v_good_low_start = -1e30
let i_supply_off = -1e30
let i_header_off = -1e30
let i_supply_off_early = -1e30
let v_rail_off = -1e30

* Measure the wake-up
meas tran t_wake trig v(en) val=$&half rise=1 targ v(rail_good) val=$&half rise=1
meas tran i_inrush max i(vsense) from=5n to=30n
meas tran v_rail_at_good find v(vddv) when v(rail_good)=$&half rise=1
meas tran v_supply_at_good find v(vdd) when v(rail_good)=$&half rise=1
meas tran v_gate_at_good find v(xdut.gate) when v(rail_good)=$&half rise=1
meas tran t_good_before_load when v(rail_good)=$&half rise=1

* Measure the loaded rail
meas tran v_rail_loaded find v(vddv) at=80n
meas tran v_supply_loaded find v(vdd) at=80n
meas tran v_rail_lowest min v(vddv) from=30n to=85n

* Measure power-down
meas tran t_release trig v(en) val=$&half fall=1 targ v(rail_good) val=$&half fall=1
meas tran v_good_low_max max v(rail_good) from=100n to=700n
meas tran v_good_low_start max v(rail_good) from=0 to=5n
meas tran i_supply_off avg i(vsupply) from=600n to=700n
meas tran i_supply_off_early avg i(vsupply) from=500n to=600n
meas tran i_header_off avg i(vsense) from=600n to=700n
meas tran v_rail_off find v(vddv) at=700n

* Check the measures
let failed = (t_wake lt -1e29) + (i_inrush lt -1e29) + (v_rail_at_good lt -1e29)
let failed = failed + (v_supply_at_good lt -1e29) + (v_gate_at_good lt -1e29)
let failed = failed + (t_good_before_load lt -1e29) + (v_rail_loaded lt -1e29)
let failed = failed + (v_supply_loaded lt -1e29) + (v_rail_lowest lt -1e29)
let failed = failed + (t_release lt -1e29) + (v_good_low_max lt -1e29) + (v_good_low_start lt -1e29)
let failed = failed + (i_supply_off lt -1e29) + (i_supply_off_early lt -1e29)
let failed = failed + (i_header_off lt -1e29) + (v_rail_off lt -1e29)
if failed gt 0
  echo "error: $&failed measurements failed"
  quit 1
end
* The load must start after rail_good, and power-down must have settled
if t_good_before_load gt 30n
  echo "error: rail_good rose after the load was switched on"
  quit 1
end
let drift = abs(i_supply_off - i_supply_off_early)
if drift gt 1e-9
  if drift gt 0.05 * abs(i_supply_off)
    echo "error: power-down current still settling"
    quit 1
  end
end

* Report the figures
echo "header_tb: figures"
let wake_ns = t_wake * 1e9
let inrush_ma = i_inrush * 1e3
let rail_at_good_pct = 100 * (v_supply_at_good - v_rail_at_good) / v_supply_at_good
let gate_at_good_mv = v_gate_at_good * 1e3
let drop_mv = (v_supply_loaded - v_rail_loaded) * 1e3
let drop_pct = 100 * (v_supply_loaded - v_rail_loaded) / v_supply_loaded
let droop_mv = (v_supply_loaded - v_rail_lowest) * 1e3
let release_ns = t_release * 1e9
let good_low_max_mv = max(v_good_low_max, v_good_low_start) * 1e3
let idd_off_na = -i_supply_off * 1e9
let header_off_na = i_header_off * 1e9
let driver_detector_off_na = idd_off_na - header_off_na
let rail_off_mv = v_rail_off * 1e3
echo "wake_ns = $&wake_ns"
echo "inrush_ma = $&inrush_ma"
echo "rail_at_good_pct = $&rail_at_good_pct"
echo "gate_at_good_mv = $&gate_at_good_mv"
echo "drop_mv = $&drop_mv"
echo "drop_pct = $&drop_pct"
echo "droop_mv = $&droop_mv"
echo "release_ns = $&release_ns"
echo "good_low_max_mv = $&good_low_max_mv"
echo "idd_off_na = $&idd_off_na"
echo "header_off_na = $&header_off_na"
echo "driver_detector_off_na = $&driver_detector_off_na"
echo "rail_off_mv = $&rail_off_mv"
rusage time

* Fail on a wrong level
if max(v_good_low_max, v_good_low_start) gt 0.1 * v(vdd)[0]
  echo "error: rail_good rose above 10% of vdd while en was low"
  quit 1
end
.endc
.end
