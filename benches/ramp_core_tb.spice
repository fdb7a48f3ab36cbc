* Pestac ramp core conversion

.include ../spice/ramp_core.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* reference current, a sink with 100 Mohm output resistance
iref iref 0 2.5u
riref iref 0 100meg

* timing
.param t_reset=50n t_start=60n t_span1=20n t_span2=10n t_ref_start=100n t_ref=1050n t_edge=100p
.param t_ref_reset=1.2u

* gate drives, inverter-like 500 ohm outputs
vreset reset_s 0 pulse({vdd} 0 {t_reset} {t_edge} {t_edge} 10u 20u)
rreset1 reset_s reset1 500
rreset2 reset_s reset2 500
vreset_ref reset_ref_s 0 pulse({vdd} 0 {t_reset} {t_edge} {t_edge} {t_ref_reset-t_reset} 20u)
rreset_ref reset_ref_s reset_ref 500
vc1 c1_s 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {t_span1-t_edge} 10u)
rc1 c1_s charge1 500
vc1b c1b_s 0 pulse({vdd} 0 {t_start} {t_edge} {t_edge} {t_span1-t_edge} 10u)
rc1b c1b_s charge1_b 500
vc2 c2_s 0 pulse(0 {vdd} {t_start} {t_edge} {t_edge} {t_span2-t_edge} 10u)
rc2 c2_s charge2 500
vc2b c2b_s 0 pulse({vdd} 0 {t_start} {t_edge} {t_edge} {t_span2-t_edge} 10u)
rc2b c2b_s charge2_b 500
vcr cr_s 0 pulse(0 {vdd} {t_ref_start} {t_edge} {t_edge} {t_ref-t_edge} 10u)
rcr cr_s charge_ref 500
vcrb crb_s 0 pulse({vdd} 0 {t_ref_start} {t_edge} {t_edge} {t_ref-t_edge} 10u)
rcrb crb_s charge_ref_b 500

xcore vdda vssa iref charge1 charge1_b charge2 charge2_b charge_ref charge_ref_b reset1 reset2 reset_ref vo1 vo2 vref vbn ramp_core

* comparator, parked with its latch clock low, as the load on the held nodes and the reference
* WINDOW is held low, as the clock buffer holds it while both pairs are parked.
.include ../spice/comparator.spice
vpark park 0 {vdd}
vclock clock 0 0
vwindow window 0 0
* its own supply source, so that supply_ua stays the core's
vdda_comparator vdda_comparator 0 {vdd}
xcomparator vdda_comparator vssa vbn vo1 vo2 vref clock park park window charge_ref charge_ref_b comp comparator
ccomp comp 0 10f

.control
set num_threads=1
save v(vo1) v(vo2) v(vref) i(vdda)
tran 10p 3.2u 0 20p

* stage slopes and held levels
* The held node's follower lags a charge and pulls the node up by tens of mV as it catches up, settling
* about 70 ns after the charge ends. The conversion sees the settled level, so the slopes and the droop start
* from it, 80 to 90 ns after each charge, where VREF's own ramp has lifted each held node by under 0.2 mV.
meas tran v1_start find v(vo1) at=59n
meas tran v2_start find v(vo2) at=59n
meas tran held1 find v(vo1) at=160n
meas tran held2 find v(vo2) at=160n
meas tran held1_late find v(vo1) at=3.1u
meas tran vo_peak max v(vo1) from=60n to=3.1u
let slope_stage1 = (held1 - v1_start) / 20
let slope_stage2 = (held2 - v2_start) / 10
let droop1_mv = 1000 * (held1_late - held1)

* reference slope and ratios
meas tran vr_a find v(vref) at=300n
meas tran vr_b find v(vref) at=900n
meas tran vref_peak max v(vref) from=100n to=1.15u
let slope_ref = (vr_b - vr_a) / 600
let ratio1 = slope_stage1 / slope_ref
let ratio2 = slope_stage2 / slope_ref
let gain_error1_pct = 100 * (ratio1 / 40 - 1)
let gain_error2_pct = 100 * (ratio2 / 40 - 1)

* conversion as the comparator would see it
let above1 = v(vref) - v(vo1)
let above2 = v(vref) - v(vo2)
meas tran cross1 when above1=0 rise=1 from=110n
meas tran cross2 when above2=0 rise=1 from=110n
let error1_lsb = ((cross1 - 100.05e-9) / 40 - 20e-9) / 156.25e-12
let error2_lsb = ((cross2 - 100.05e-9) / 40 - 10e-9) / 156.25e-12

* reference reset from the top of its ramp
meas tran vref_reset_10ns find v(vref) at=1.21u
meas tran vref_reset_20ns find v(vref) at=1.22u
meas tran vref_reset_50ns find v(vref) at=1.25u
* The followers on VREF lag its fall and pull it under VSSA, so the row reads the size of what is left.
let vref_reset_20ns_size = abs(vref_reset_20ns)

* analog supply
meas tran idda avg i(vdda) from=100n to=3.1u
let supply_ua = -1e6 * idda

print slope_stage1 slope_stage2 slope_ref ratio1 ratio2 gain_error1_pct gain_error2_pct
print held1 held2 droop1_mv vo_peak vref_peak error1_lsb error2_lsb supply_ua
print vref_reset_10ns vref_reset_20ns vref_reset_50ns vref_reset_20ns_size
.endc
.end
