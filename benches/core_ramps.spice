* Pestac ramp core: codes and full-scale range of both stages against the reference, core alone

.include ../spice/ramp_core.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* reference current, a sink with 100 Mohm output resistance
iref iref 0 2.5u
riref iref 0 100meg

* timing
* Two rounds: stage 1 holds 2 ns and stage 2 holds 18 ns, then the other way round. Each round ends with a
* 900 ns reference ramp, and a code is the time at which the ramp passes a held level over 6.25 ns.
.param t_edge=100p
.param t_round=1.2u
.param t_charge=60n
.param t_ramp=100n
.param ramp_width=900n
.param short=2n
.param long=18n
.csparam half={vdd/2}

* gate drives, 500 ohm like the gate drivers' outputs
vreset reset_s 0 pwl(0 {vdd} 50n {vdd} {50n+t_edge} 0 {t_round} 0 {t_round+t_edge} {vdd}
+ {t_round+50n} {vdd} {t_round+50n+t_edge} 0)
rreset1 reset_s reset1 500
rreset2 reset_s reset2 500
vreset_ref reset_ref_s 0 pwl(0 {vdd} {t_ramp-t_edge} {vdd} {t_ramp} 0 {t_round} 0 {t_round+t_edge} {vdd}
+ {t_round+t_ramp-t_edge} {vdd} {t_round+t_ramp} 0)
rreset_ref reset_ref_s reset_ref 500
vc1 c1_s 0 pwl(0 0 {t_charge} 0 {t_charge+t_edge} {vdd} {t_charge+short} {vdd} {t_charge+short+t_edge} 0
+ {t_round+t_charge} 0 {t_round+t_charge+t_edge} {vdd} {t_round+t_charge+long} {vdd} {t_round+t_charge+long+t_edge} 0)
rc1 c1_s charge1 500
vc1b c1b_s 0 pwl(0 {vdd} {t_charge} {vdd} {t_charge+t_edge} 0 {t_charge+short} 0 {t_charge+short+t_edge} {vdd}
+ {t_round+t_charge} {vdd} {t_round+t_charge+t_edge} 0 {t_round+t_charge+long} 0 {t_round+t_charge+long+t_edge} {vdd})
rc1b c1b_s charge1_b 500
vc2 c2_s 0 pwl(0 0 {t_charge} 0 {t_charge+t_edge} {vdd} {t_charge+long} {vdd} {t_charge+long+t_edge} 0
+ {t_round+t_charge} 0 {t_round+t_charge+t_edge} {vdd} {t_round+t_charge+short} {vdd} {t_round+t_charge+short+t_edge} 0)
rc2 c2_s charge2 500
vc2b c2b_s 0 pwl(0 {vdd} {t_charge} {vdd} {t_charge+t_edge} 0 {t_charge+long} 0 {t_charge+long+t_edge} {vdd}
+ {t_round+t_charge} {vdd} {t_round+t_charge+t_edge} 0 {t_round+t_charge+short} 0 {t_round+t_charge+short+t_edge} {vdd})
rc2b c2b_s charge2_b 500
vcr cr_s 0 pulse(0 {vdd} {t_ramp} {t_edge} {t_edge} {ramp_width} {t_round})
rcr cr_s charge_ref 500
vcrb crb_s 0 pulse({vdd} 0 {t_ramp} {t_edge} {t_edge} {ramp_width} {t_round})
rcrb crb_s charge_ref_b 500

xcore vdda vssa iref charge1 charge1_b charge2 charge2_b charge_ref charge_ref_b reset1 reset2 reset_ref
+ vo1 vo2 vref vbn ramp_core

* comparator, parked with its latch clock low, as the load on the held nodes and the reference
.include ../spice/comparator.spice
vpark park 0 {vdd}
vclock clock 0 0
xcomparator vdda vssa vbn vo1 vo2 vref clock park park window charge_ref charge_ref_b comp comparator
cwindow window 0 5f
ccomp comp 0 10f

.control
set num_threads=1
option klu
save v(vo1) v(vo2) v(vref) v(charge_ref)
tran 50p 2.2u

* reference starts
meas tran start_a when v(charge_ref)=$&half rise=1
meas tran start_b when v(charge_ref)=$&half rise=2

* crossings of the reference with each held level
meas tran cross1_short when v(vref)=v(vo1) rise=1 from=150n to=1.1u
meas tran cross2_long when v(vref)=v(vo2) rise=1 from=150n to=1.1u
meas tran cross1_long when v(vref)=v(vo1) rise=1 from=1.35u to=2.3u
meas tran cross2_short when v(vref)=v(vo2) rise=1 from=1.35u to=2.3u

* codes as real numbers, then gain as full-scale range
let code_2ns_stage1 = (cross1_short - start_a) / 6.25n
let code_18ns_stage1 = (cross1_long - start_b) / 6.25n
let code_2ns_stage2 = (cross2_short - start_b) / 6.25n
let code_18ns_stage2 = (cross2_long - start_a) / 6.25n
let fsr_stage1_ns = 128 * 16 / (code_18ns_stage1 - code_2ns_stage1)
let fsr_stage2_ns = 128 * 16 / (code_18ns_stage2 - code_2ns_stage2)
let away1 = abs(fsr_stage1_ns - 20)
let away2 = abs(fsr_stage2_ns - 20)
if away1 > away2
  let fsr_ns = fsr_stage1_ns
else
  let fsr_ns = fsr_stage2_ns
end
print code_2ns_stage1 code_18ns_stage1 code_2ns_stage2 code_18ns_stage2
print fsr_stage1_ns fsr_stage2_ns fsr_ns
.endc
.end
