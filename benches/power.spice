Pestac power bench: VDDA over two frames at 500 k conversions per second
.include channel_setup.spice
.include power_photons.spice

.param frame_period=2u

.control
option klu
save i(vdda) v(vdda_source)
tran 0.5n 6.06u
* frames 1 and 2, edge 0 to edge 0
meas tran supply_current avg i(vdda) from=2051.05n to=6051.05n
meas tran supply_volts avg v(vdda_source) from=2051.05n to=6051.05n
let analog_power_uw = -supply_current * supply_volts * 1e6
print analog_power_uw
.endc
.end
