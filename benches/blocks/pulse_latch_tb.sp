Pulse latch block testbench

* Set the corner
* Edit these three lines together: mos_tt 1.2 27, mos_ss 1.08 -40, mos_ff 1.32 85.
.lib cornerMOSlv.lib mos_tt
.param vsup=1.2
.temp 27

.include ../../cells/pulse_latch.spice
.include ../../cells/ring_nand.spice
.include ../../cells/ring_inv.spice
.include ../../cells/tspc_tff.spice
.include sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* Drive the supply
vsupply vddv 0 {vsup}

* Drive arm through the control's output buffer
* Nine armings: a 0.6 ns interval, start held, stop held, stop while idle, start held
* across a disarm and the re-arm at 51 ns, then intervals of 0.05, 0.15 and 0.3 ns.
varm arm_source 0 pwl(0 0 2n 0 2.05n {vsup} 10n {vsup} 10.05n 0 12n 0 12.05n {vsup}
+ 20n {vsup} 20.05n 0 22n 0 22.05n {vsup} 30n {vsup} 30.05n 0 32n 0 32.05n {vsup}
+ 42n {vsup} 42.05n 0 44n 0 44.05n {vsup} 49n {vsup} 49.05n 0 51n 0 51.05n {vsup}
+ 61n {vsup} 61.05n 0 63n 0 63.05n {vsup} 70n {vsup} 70.05n 0 72n 0 72.05n {vsup}
+ 79n {vsup} 79.05n 0 81n 0 81.05n {vsup} 88n {vsup} 88.05n 0)
rarm arm_source arm_in 50
xarm_buffer arm arm_in vddv 0 sg13g2_buf_1

* Drive start and stop
* The start at 14 ns is held 3 ns and the one at 46 ns 8 ns, across the disarm at 49 ns
* and the re-arm at 51 ns. The stop at 24.6 ns is held 3 ns, and the one at 34 ns comes
* while the latch is armed and idle.
vstart start_source 0 pwl(0 0 4n 0 4.05n {vsup} 4.55n {vsup} 4.6n 0
+ 14n 0 14.05n {vsup} 17.05n {vsup} 17.1n 0 24n 0 24.05n {vsup} 24.55n {vsup} 24.6n 0
+ 38n 0 38.05n {vsup} 38.55n {vsup} 38.6n 0 46n 0 46.05n {vsup} 54.05n {vsup} 54.1n 0
+ 57n 0 57.05n {vsup} 57.55n {vsup} 57.6n 0 65n 0 65.05n {vsup} 65.55n {vsup} 65.6n 0
+ 74n 0 74.05n {vsup} 74.55n {vsup} 74.6n 0 83n 0 83.05n {vsup} 83.55n {vsup} 83.6n 0)
rstart start_source start 50
vstop stop_source 0 pwl(0 0 4.6n 0 4.65n {vsup} 5.15n {vsup} 5.2n 0
+ 14.6n 0 14.65n {vsup} 15.15n {vsup} 15.2n 0 24.6n 0 24.65n {vsup} 27.65n {vsup} 27.7n 0
+ 34n 0 34.05n {vsup} 34.55n {vsup} 34.6n 0 38.6n 0 38.65n {vsup} 39.15n {vsup} 39.2n 0
+ 46.6n 0 46.65n {vsup} 47.15n {vsup} 47.2n 0 57.6n 0 57.65n {vsup} 58.15n {vsup} 58.2n 0
+ 65.05n 0 65.1n {vsup} 65.6n {vsup} 65.65n 0 74.15n 0 74.2n {vsup} 74.7n {vsup} 74.75n 0
+ 83.3n 0 83.35n {vsup} 83.85n {vsup} 83.9n 0)
rstop stop_source stop 50

* Place the latch
xdut start stop arm fired stopped pulse_n vddv 0 pulse_latch

* Load pulse_n with NAND A
* The ring input of NAND A is high at rest, so its output follows pulse_n into the
* first ring stage.
xnand_a vddv pulse_n ring_0 vddv 0 ring_nand beta=3.3
xring_1 ring_0 ring_1 vddv 0 ring_inv
xring_2 ring_1 ring_2 vddv 0 ring_inv

* Load fired with the TSPC reset and the control's pins
* The ring tap is low while the ring is cleared, so the TSPC clock is held low. The control
* hangs ten counter resets and the synchroniser's input on fired, with their clocks held.
xtspc 0 fired tspc_q tspc_qb vddv 0 tspc_tff
xcount_0 count_0 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_1 count_1 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_2 count_2 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_3 count_3 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_4 count_4 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_5 count_5 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_6 count_6 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_7 count_7 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_8 count_8 0 0 fired vddv 0 sg13g2_dfrbpq_1
xcount_9 count_9 0 0 fired vddv 0 sg13g2_dfrbpq_1
xfired_sync fired_sync 0 fired vddv vddv 0 sg13g2_dfrbpq_1

* Load stopped with the control's pin
xstopped_gate stopped_gate stopped vddv vddv 0 sg13g2_nand2_1

* Load arm with the clear input of NAND B
* The ring input of NAND B is low while the ring is cleared.
xnand_b 0 arm ring_31 vddv 0 ring_nand beta=2.0

* Add the macro's wire estimates and the control's own
cwire_pulse_n pulse_n 0 3f
cwire_arm arm 0 5f
cwire_fired fired 0 5f
cwire_stopped stopped 0 4f

.control
set num_threads=1
save v(vddv) v(arm) v(start) v(stop) v(fired) v(stopped) v(pulse_n)
echo "pulse_latch_tb: nine armings"
tran 1p 91n 0 5p

let half = 0.5*v(vddv)[0]
let high = 0.9*v(vddv)[0]
let low = 0.1*v(vddv)[0]
let failed = 0
let level_errors = 0

* Check the levels set while armed
* Case 1 at 8 ns, start held at 16.5 ns, stop held at 26 ns, after the idle stop at
* 41 ns, the held start's own conversion at 48.5 ns and after the re-arm at 60 ns.
foreach at 8n 16.5n 26n 41n 48.5n 60n
  foreach out fired stopped pulse_n
    let v_at = -1e30
    meas tran v_at find v($out) at=$at
    let failed = failed + (v_at lt -1e29)
    let level_errors = level_errors + (v_at lt high)
  end
end
foreach at 68n 77n 86n
  let v_at = -1e30
  meas tran v_at find v(fired) at=$at
  let failed = failed + (v_at lt -1e29)
  let level_errors = level_errors + (v_at lt high)
end

* Check the clear after every disarm
foreach at 11.5n 21.5n 31.5n 43.5n 50.5n 62.5n 71.5n 80.5n 89.5n
  foreach out fired stopped
    let v_at = -1e30
    meas tran v_at find v($out) at=$at
    let failed = failed + (v_at lt -1e29)
    let level_errors = level_errors + (v_at gt low)
  end
  let v_at = -1e30
  meas tran v_at find v(pulse_n) at=$at
  let failed = failed + (v_at lt -1e29)
  let level_errors = level_errors + (v_at lt high)
end

* Check that nothing is set by the idle stop or at the re-arm with start high
let v_max = -1e30
let v_min = -1e30
foreach out fired stopped
  meas tran v_max max v($out) from=34n to=37.5n
  let failed = failed + (v_max lt -1e29)
  let level_errors = level_errors + (v_max gt low)
  let v_max = -1e30
  meas tran v_max max v($out) from=51.5n to=56.5n
  let failed = failed + (v_max lt -1e29)
  let level_errors = level_errors + (v_max gt low)
  let v_max = -1e30
end
meas tran v_min min v(pulse_n) from=34n to=37.5n
let failed = failed + (v_min lt -1e29)
let level_errors = level_errors + (v_min lt high)
let v_min = -1e30
meas tran v_min min v(pulse_n) from=51.5n to=56.5n
let failed = failed + (v_min lt -1e29)
let level_errors = level_errors + (v_min lt high)

* Measure each pulse against its interval
let pulse_1 = -1e30
let pulse_2 = -1e30
let pulse_3 = -1e30
let pulse_4 = -1e30
let pulse_5 = -1e30
let interval_1 = -1e30
let interval_2 = -1e30
let interval_3 = -1e30
let interval_4 = -1e30
let interval_5 = -1e30
meas tran pulse_1 trig v(pulse_n) val=$&half fall=1 td=3n targ v(pulse_n) val=$&half rise=1 td=3n
meas tran pulse_2 trig v(pulse_n) val=$&half fall=1 td=13n targ v(pulse_n) val=$&half rise=1 td=13n
meas tran pulse_3 trig v(pulse_n) val=$&half fall=1 td=23n targ v(pulse_n) val=$&half rise=1 td=23n
meas tran pulse_4 trig v(pulse_n) val=$&half fall=1 td=37.5n targ v(pulse_n) val=$&half rise=1 td=37.5n
meas tran pulse_5 trig v(pulse_n) val=$&half fall=1 td=56.5n targ v(pulse_n) val=$&half rise=1 td=56.5n
meas tran interval_1 trig v(start) val=$&half rise=1 td=3n targ v(stop) val=$&half rise=1 td=3n
meas tran interval_2 trig v(start) val=$&half rise=1 td=13n targ v(stop) val=$&half rise=1 td=13n
meas tran interval_3 trig v(start) val=$&half rise=1 td=23n targ v(stop) val=$&half rise=1 td=23n
meas tran interval_4 trig v(start) val=$&half rise=1 td=37.5n targ v(stop) val=$&half rise=1 td=37.5n
meas tran interval_5 trig v(start) val=$&half rise=1 td=56.5n targ v(stop) val=$&half rise=1 td=56.5n
let failed = failed + (pulse_1 lt -1e29) + (pulse_2 lt -1e29) + (pulse_3 lt -1e29)
let failed = failed + (pulse_4 lt -1e29) + (pulse_5 lt -1e29)
let failed = failed + (interval_1 lt -1e29) + (interval_2 lt -1e29) + (interval_3 lt -1e29)
let failed = failed + (interval_4 lt -1e29) + (interval_5 lt -1e29)

* Measure the narrow (0.05 ns), short (0.15 ns) and tight (0.3 ns) intervals
* A lost stop leaves pulse_n low until the disarm, and a pulse that never crosses half the
* supply is reported as 0 ps.
let short_50 = -1e30
let short_150 = -1e30
let short_300 = -1e30
let stopped_50 = -1e30
let stopped_150 = -1e30
let stopped_300 = -1e30
let low_50 = -1e30
let low_150 = -1e30
let low_300 = -1e30
let interval_50 = -1e30
let interval_150 = -1e30
let interval_300 = -1e30
meas tran short_50 trig v(pulse_n) val=$&half fall=1 td=64n targ v(pulse_n) val=$&half rise=1 td=64n
meas tran short_150 trig v(pulse_n) val=$&half fall=1 td=73n targ v(pulse_n) val=$&half rise=1 td=73n
meas tran short_300 trig v(pulse_n) val=$&half fall=1 td=82n targ v(pulse_n) val=$&half rise=1 td=82n
meas tran stopped_50 find v(stopped) at=68n
meas tran stopped_150 find v(stopped) at=77n
meas tran stopped_300 find v(stopped) at=86n
meas tran low_50 min v(pulse_n) from=64n to=70n
meas tran low_150 min v(pulse_n) from=73n to=79n
meas tran low_300 min v(pulse_n) from=82n to=88n
meas tran interval_50 trig v(start) val=$&half rise=1 td=64n targ v(stop) val=$&half rise=1 td=64n
meas tran interval_150 trig v(start) val=$&half rise=1 td=73n targ v(stop) val=$&half rise=1 td=73n
meas tran interval_300 trig v(start) val=$&half rise=1 td=82n targ v(stop) val=$&half rise=1 td=82n
let failed = failed + (stopped_50 lt -1e29) + (stopped_150 lt -1e29) + (stopped_300 lt -1e29)
let failed = failed + (low_50 lt -1e29) + (low_150 lt -1e29) + (low_300 lt -1e29)
let failed = failed + (interval_50 lt -1e29) + (interval_150 lt -1e29) + (interval_300 lt -1e29)

if failed gt 0
  echo "error: $&failed measurements failed"
  quit 1
end

* Report the figures
echo "pulse_latch_tb: figures"
let pulse_ps = pulse_1 * 1e12
let error_ps = (pulse_1 - interval_1) * 1e12
let held_start_error_ps = (pulse_2 - interval_2) * 1e12
let held_stop_error_ps = (pulse_3 - interval_3) * 1e12
let idle_stop_error_ps = (pulse_4 - interval_4) * 1e12
let rearm_error_ps = (pulse_5 - interval_5) * 1e12
let worst_error_ps = max(abs(error_ps), abs(held_start_error_ps))
let worst_error_ps = max(worst_error_ps, abs(held_stop_error_ps))
let worst_error_ps = max(worst_error_ps, abs(idle_stop_error_ps))
let worst_error_ps = max(worst_error_ps, abs(rearm_error_ps))
let narrow_pulse_ps = (short_50 gt -1e29) * short_50 * 1e12
let short_pulse_ps = (short_150 gt -1e29) * short_150 * 1e12
let tight_pulse_ps = (short_300 gt -1e29) * short_300 * 1e12
let narrow_low_mv = low_50 * 1e3
let short_low_mv = low_150 * 1e3
let tight_low_mv = low_300 * 1e3
let narrow_stop_lost = stopped_50 lt half
let short_stop_lost = stopped_150 lt half
let tight_stop_lost = stopped_300 lt half

* Count the short intervals that lost their stop or gave too wide a pulse
* The stop of the two shorter intervals can come before fired has risen, and then their
* pulse lasts the latch's own delay from fired to stopped_n. Each must be no wider than the
* pulse of the 0.3 ns interval, which must lie within 100 ps of it as the plain one does.
let tight_error_ps = tight_pulse_ps - interval_300 * 1e12
let narrow_excess_ps = narrow_pulse_ps - tight_pulse_ps
let short_excess_ps = short_pulse_ps - tight_pulse_ps
let short_interval_errors = (narrow_stop_lost + (narrow_excess_ps gt 0)) gt 0
let short_interval_errors = short_interval_errors + ((short_stop_lost + (short_excess_ps gt 0)) gt 0)
let short_interval_errors = short_interval_errors + ((tight_stop_lost + (abs(tight_error_ps) gt 100)) gt 0)
echo "level_errors = $&level_errors"
echo "pulse_ps = $&pulse_ps"
echo "error_ps = $&error_ps"
echo "held_start_error_ps = $&held_start_error_ps"
echo "held_stop_error_ps = $&held_stop_error_ps"
echo "idle_stop_error_ps = $&idle_stop_error_ps"
echo "rearm_error_ps = $&rearm_error_ps"
echo "worst_error_ps = $&worst_error_ps"
echo "narrow_pulse_ps = $&narrow_pulse_ps"
echo "narrow_low_mv = $&narrow_low_mv"
echo "narrow_stop_lost = $&narrow_stop_lost"
echo "short_pulse_ps = $&short_pulse_ps"
echo "short_low_mv = $&short_low_mv"
echo "short_stop_lost = $&short_stop_lost"
echo "tight_pulse_ps = $&tight_pulse_ps"
echo "tight_low_mv = $&tight_low_mv"
echo "tight_stop_lost = $&tight_stop_lost"
echo "tight_error_ps = $&tight_error_ps"
echo "narrow_excess_ps = $&narrow_excess_ps"
echo "short_excess_ps = $&short_excess_ps"
echo "short_interval_errors = $&short_interval_errors"
rusage time

* Fail on a wrong level
if level_errors gt 0
  echo "error: $&level_errors latch outputs at a wrong level"
  quit 1
end

* Fail on a lost stop or a wide short pulse
if short_interval_errors gt 0
  echo "error: $&short_interval_errors short intervals lost their stop or gave too wide a pulse"
  quit 1
end
.endc
.end
