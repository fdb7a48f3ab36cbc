* Pestac ramp core

.include bias.spice
.include charge_stage.spice
.include cap_array.spice

.subckt ramp_core VDDA VSSA IREF CHARGE1 CHARGE1_B CHARGE2 CHARGE2_B CHARGE_REF CHARGE_REF_B RESET1 RESET2 RESET_REF VO1 VO2 VREF VBN

xbias VDDA VSSA IREF vbp vbc VBN bias

* stages
xs1 VDDA VSSA vbp vbc VBN CHARGE1 CHARGE1_B RESET1 VO1 charge_stage
xs2 VDDA VSSA vbp vbc VBN CHARGE2 CHARGE2_B RESET2 VO2 charge_stage
xr VDDA VSSA vbp vbc VBN CHARGE_REF CHARGE_REF_B RESET_REF VREF reference_stage

xcap VSSA VO1 VO2 VREF cap_array

.ends ramp_core
