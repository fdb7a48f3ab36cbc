* Pestac charge stage and reference ramps

.include ../spice/bias.spice
.include ../spice/charge_stage.spice
.include ../spice/cap_array.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* reference current, a sink with 100 Mohm output resistance
iref iref 0 2.5u
riref iref 0 100meg

xbias vdda vssa iref vbp vbc vbn bias

* timing
.param t_reset=50n t_start=60n t_span=20n t_ref=800n t_edge=100p
.param t_stop={t_start+t_span}

* gate drives, inverter-like 500 ohm outputs
vreset reset_s 0 pulse({vdd} 0 {t_reset} {t_edge} {t_edge} 10u 20u)
rreset reset_s reset 500
vcharge charge_s 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {t_span-t_edge} 10u)
rcharge charge_s charge 500
vcharge_b charge_b_s 0 pulse({vdd} 0 {t_start} {t_edge} {t_edge} {t_span-t_edge} 10u)
rcharge_b charge_b_s charge_b 500
vref_charge ref_charge_s 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {t_ref-t_edge} 10u)
rref_charge ref_charge_s ref_charge 500
vref_charge_b ref_charge_b_s 0 pulse({vdd} 0 {t_start} {t_edge} {t_edge} {t_ref-t_edge} 10u)
rref_charge_b ref_charge_b_s ref_charge_b 500
vhigh high_s 0 {vdd}
rhigh high_s high 500
vlow low_s 0 0
rlow low_s low 500

* stage on C1, reference on CREF, a second stage held in reset on C2
xs1 vdda vssa vbp vbc vbn charge charge_b reset vo1 charge_stage
xs2 vdda vssa vbp vbc vbn low high high vo2 charge_stage
xr vdda vssa vbp vbc vbn ref_charge ref_charge_b reset vref reference_stage
xcap vssa vo1 vo2 vref cap_array

* comparator, parked with its latch clock low, as the load on the held nodes and the reference
* WINDOW is held low, as the clock buffer holds it while both pairs are parked.
.include ../spice/comparator.spice
vpark park 0 {vdd}
vclock clock 0 0
vwindow window 0 0
xcomparator vdda vssa vbn vo1 vo2 vref clock park park window ref_charge ref_charge_b comp comparator
ccomp comp 0 10f

.control
set num_threads=1
save v(vo1) v(vref) v(xs1.x) v(xs1.dump) v(xr.x) v(xr.dump)
tran 10p 3.2u 0 20p

* stage ramp
meas tran v_reset_end find v(vo1) at=59n
meas tran v10a find v(vo1) at=62n
meas tran v10b find v(vo1) at=64n
meas tran v90a find v(vo1) at=76n
meas tran v90b find v(vo1) at=78n
meas tran v_mid_a find v(vo1) at=65n
meas tran v_mid_b find v(vo1) at=75n
meas tran v_before find v(vo1) at=79n
meas tran v_held find v(vo1) at=100n
meas tran v_late find v(vo1) at=3100n
let slope_stage = (v_mid_b - v_mid_a) / 10
let slope_10 = (v10b - v10a) / 2
let slope_90 = (v90b - v90a) / 2
let linearity_pct = 100 * (slope_90 / slope_10 - 1)
let held_20ns = v_held
let pedestal_end_mv = 1000 * (v_held - v_before - slope_stage * 1.05)
let pedestal_reset_mv = 1000 * v_reset_end
let droop_3us_mv = 1000 * (v_late - v_held)
let droop_3us_lsb = droop_3us_mv / 3.90625

* reference ramp
meas tran vr_a find v(vref) at=200n
meas tran vr_b find v(vref) at=800n
meas tran vr_start find v(vref) at=59n
let slope_ref = (vr_b - vr_a) / 600
let slope_ratio = slope_stage / slope_ref
let gain_error_pct = 100 * (slope_ratio / 40 - 1)
let ref_reset_pedestal_mv = 1000 * vr_start

* switch nodes
meas tran x_stage_charge find v(xs1.x) at=70n
meas tran x_stage_idle find v(xs1.x) at=55n
meas tran x_stage_after find v(xs1.x) at=100n
meas tran dump_stage find v(xs1.dump) at=55n
meas tran x_ref_charge find v(xr.x) at=500n
meas tran x_ref_idle find v(xr.x) at=55n
meas tran x_stage_peak max v(xs1.x) from=79n to=85n

print slope_stage slope_ref slope_ratio gain_error_pct held_20ns slope_10 slope_90 linearity_pct
print pedestal_end_mv pedestal_reset_mv ref_reset_pedestal_mv droop_3us_mv droop_3us_lsb
.endc
.end
