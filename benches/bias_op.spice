* Pestac bias and stage operating point

.include ../spice/bias.spice
.include ../spice/charge_stage.spice

* supplies
vdda vdda 0 {vdd}
vssa vssa 0 0

* reference current, a sink with 100 Mohm output resistance
iref iref 0 2.5u
riref iref 0 100meg

xbias vdda vssa iref vbp vbc vbn bias

* gate levels
vhigh high 0 {vdd}
vlow low 0 0
rh1 high on 100
rl1 low off 100

* stages charging into 0.3 V, and idle
xon vdda vssa vbp vbc vbn on off off out_on charge_stage
vout_on out_on_s 0 0.3
rout_on out_on_s out_on 1k
xidle vdda vssa vbp vbc vbn off on off out_idle charge_stage
rout_idle out_idle 0 1meg
xref_on vdda vssa vbp vbc vbn on off off ref_on reference_stage
vref_on ref_on_s 0 0.3
rref_on ref_on_s ref_on 1k
xref_idle vdda vssa vbp vbc vbn off on off ref_idle reference_stage
rref_idle ref_idle 0 1meg

* comparator-side sink, one IbiasN copy at its working drain level
xmtail tail vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtail tail_s tail 0
vtail_s tail_s 0 0.7

.control
op
let ibiasp = i(vref_on)
let istage = i(vout_on)
let current_ratio = istage / ibiasp
let itail = i(vtail)
let viref = v(iref)
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let vbn_v = v(vbn)
let vsd_source = v(vdda) - v(xon.a)
let vsd_input = v(vdda) - v(xbias.a)
let vsd_cascode = v(xon.a) - v(xon.x)
let x_stage_charge = v(xon.x)
let x_stage_idle = v(xidle.x)
let x_ref_charge = v(xref_on.x)
let x_ref_idle = v(xref_idle.x)
let dump_stage = v(xidle.dump)
let dump_ref = v(xref_idle.dump)
let vdsat_source = @m.xon.xms1.msky130_fd_pr__pfet_01v8[vdsat]
let vdsat_cascode = @m.xon.xmc.msky130_fd_pr__pfet_01v8[vdsat]
let gm_over_id_source = @m.xon.xms1.msky130_fd_pr__pfet_01v8[gm] / @m.xon.xms1.msky130_fd_pr__pfet_01v8[id]
print ibiasp istage current_ratio itail viref vbp_v vbc_v vbn_v
print vsd_source vsd_input vsd_cascode vdsat_source vdsat_cascode gm_over_id_source
print x_stage_charge x_stage_idle x_ref_charge x_ref_idle dump_stage dump_ref
.endc
.end
