* Trim comparator bench

.option method=gear reltol=1e-4

* set up supply and bias
VCC vcc 0 {vdd}
IREF 0 nbias 100u
XREF nbias nbias 0 0 sg13_lv_nmos w=20u l=2u ng=4 as=6p ad=6p ps=40.6u pd=40.6u

* drive the inputs 0.25 V below VCC
VREFD vrefd 0 {vdd-0.25}
VOFFSET centre vrefd 0
VSTEP agc1 centre PWL(0 -60m 2u -60m 2.001u 2m 4u 2m 4.001u 60m 6u 60m 6.001u -2m 8u -2m)

XDUT agc1 vrefd comp nbias vcc 0 trim_comp
CLOAD comp 0 10f

.control
* find the trip point rising
echo "trim_comp: sweeping AGC1 upward"
dc VSTEP -10m 10m 0.01m
let half = v(vcc)[0] / 2
meas dc trip_rise_v when v(comp)=half cross=1
let supply_low_a = -i(vcc)[0]
let supply_high_a = -i(vcc)[length(i(vcc)) - 1]
set rise_plot = $curplot

* find the trip point falling
echo "trim_comp: sweeping AGC1 downward"
dc VSTEP 10m -10m -0.01m
let half = v(vcc)[0] / 2
meas dc trip_fall_v when v(comp)=half cross=1

* report offset, hysteresis and supply current
let trip_rise_v = {$rise_plot}.trip_rise_v
let offset_mv = 500 * (trip_rise_v + trip_fall_v)
let hysteresis_mv = 1000 * abs(trip_rise_v - trip_fall_v)
let supply_current_ma = 1000 * max({$rise_plot}.supply_low_a, {$rise_plot}.supply_high_a)
print offset_mv hysteresis_mv supply_current_ma

* time the 2 mV overdrive steps
* The steps are centered on the measured trip point, so a mismatch sample sees exactly 2 mV.
echo "trim_comp: stepping 60 mV to 2 mV overdrive"
alter VOFFSET dc = offset_mv / 1000
tran 1n 8u
let half = v(vcc)[0] / 2
meas tran comp_rise_s when v(comp)=half rise=1 from=2u
meas tran comp_fall_s when v(comp)=half fall=1 from=6u
let delay_rise_ns = 1e9 * (comp_rise_s - 2.0005u)
let delay_fall_ns = 1e9 * (comp_fall_s - 6.0005u)
print delay_rise_ns delay_fall_ns
.endc

.end
