* Trim logic co-simulation model

.subckt trim_logic clk rst_n trim_start comp
+ trim_static4 trim_static3 trim_static2 trim_static1 trim_static0
+ trim4 trim3 trim2 trim1 trim0
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_done vcc

* Set the input threshold at VCC/2
bhalf half 0 v=v(vcc)/2

* Convert inputs
ain [%vd(clk half) %vd(rst_n half) %vd(trim_start half) %vd(comp half)
+ %vd(trim_static4 half) %vd(trim_static3 half) %vd(trim_static2 half)
+ %vd(trim_static1 half) %vd(trim_static0 half)]
+ [dclk drst_n dstart dcomp dstatic4 dstatic3 dstatic2 dstatic1 dstatic0] input_bridge
.model input_bridge adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p

* Run the logic in Icarus
* Ports follow the module's port list, inputs first, then outputs, each bus
* MSB first. The delay is the clock-to-output time of the logic. Build the
* .vvp (make rtl) before the run, because a missing file makes ngspice hang
* instead of stopping.
alogic [dclk drst_n dstart dcomp dstatic4 dstatic3 dstatic2 dstatic1 dstatic0]
+ [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcode4 dcode3 dcode2 dcode1 dcode0 ddone] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_logic.vvp"]
+ delay=400p

* Drive outputs at unit level
aout [dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcode4 dcode3 dcode2 dcode1 dcode0 ddone]
+ [u4 u3 u2 u1 u0 ucode4 ucode3 ucode2 ucode1 ucode0 udone] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=700p t_fall=700p

* Scale outputs to the vcc node
btrim4 trim4 0 v=v(u4)*v(vcc)
btrim3 trim3 0 v=v(u3)*v(vcc)
btrim2 trim2 0 v=v(u2)*v(vcc)
btrim1 trim1 0 v=v(u1)*v(vcc)
btrim0 trim0 0 v=v(u0)*v(vcc)
bcode4 trim_code4 0 v=v(ucode4)*v(vcc)
bcode3 trim_code3 0 v=v(ucode3)*v(vcc)
bcode2 trim_code2 0 v=v(ucode2)*v(vcc)
bcode1 trim_code1 0 v=v(ucode1)*v(vcc)
bcode0 trim_code0 0 v=v(ucode0)*v(vcc)
bdone trim_done 0 v=v(udone)*v(vcc)

.ends trim_logic
