gemshunt trim search in transient with the logic, and the tester's hand-over to trim_static
.include ../circuits/gemshunt.sp
.include trim_logic.inc

* Supply through a bond wire from a ramped source, tester reference
vsupply vsrc 0 dc {vdd} pwl(0 0 200n {vdd})
lbond vsrc vbond 0.5n
rbond vbond VCC 0.2
iref 0 IREF dc 100u

* Tester drivers, 50 ohm with 2 ns edges into 2 pF of probe and pin
* 10 MHz clock for 50 cycles, reset released at 1 us, trim_start from 1.5 us to 4.6 us
* The clock stops at 5 us, after trim_done has fallen, so the current after the
* change-over is taken with the clock stopped, as in the field.
vclk clk_drive 0 pulse(0 {vdd} 50n 2n 2n 48n 100n 50)
rclk clk_drive clk 50
cclk clk 0 2p
vrst rst_drive 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rst_drive rst_n 50
crst rst_n 0 2p
vstart start_drive 0 pwl(0 0 1.5u 0 1.502u {vdd} 4.6u {vdd} 4.602u 0)
rstart start_drive trim_start 50
cstart trim_start 0 2p

* Tester capture: read trim_code on the strobe at 4.3 us and drive it back on trim_static
vstrobe strobe 0 pwl(0 0 4.3u 0 4.302u {vdd})
vthreshold tester_half 0 {vdd/2}
aread [%vd(code4 tester_half) %vd(code3 tester_half) %vd(code2 tester_half) %vd(code1 tester_half)
+ %vd(code0 tester_half) %vd(strobe tester_half)] [read4 read3 read2 read1 read0 read_strobe] tester_input
.model tester_input adc_bridge in_low=0 in_high=0 rise_delay=1n fall_delay=1n
aff4 read4 read_strobe NULL NULL held4 NULL tester_register
aff3 read3 read_strobe NULL NULL held3 NULL tester_register
aff2 read2 read_strobe NULL NULL held2 NULL tester_register
aff1 read1 read_strobe NULL NULL held1 NULL tester_register
aff0 read0 read_strobe NULL NULL held0 NULL tester_register
.model tester_register d_dff clk_delay=1n set_delay=1n reset_delay=1n ic=0
adrive [held4 held3 held2 held1 held0] [static_drive4 static_drive3 static_drive2 static_drive1 static_drive0] tester_output
.model tester_output dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
rstatic4 static_drive4 trim_static4 50
rstatic3 static_drive3 trim_static3 50
rstatic2 static_drive2 trim_static2 50
rstatic1 static_drive1 trim_static1 50
rstatic0 static_drive0 trim_static0 50
cstatic4 trim_static4 0 2p
cstatic3 trim_static3 0 2p
cstatic2 trim_static2 0 2p
cstatic1 trim_static1 0 2p
cstatic0 trim_static0 0 2p

* Every ground pin on the macro's ground, and both RF ports on ground 0
lground VSS 0 0
xdut RFIN RFOUT VCC VSS IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP VSS VSS gemshunt
xlogic clk rst_n trim_start COMP trim_static4 trim_static3 trim_static2 trim_static1 trim_static0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 code4 code3 code2 code1 code0 trim_done VCC trim_logic
rin RFIN 0 50
rout RFOUT 0 50

.control
save v(clk) v(trim_done) v(trim_start) v(strobe) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(vsrc)
save v(code4) v(code3) v(code2) v(code1) v(code0)
save v(trim_static4) v(trim_static3) v(trim_static2) v(trim_static1) v(trim_static0)
save @q.xdut.xcore.xq1_1.qnpn13g2[ic] @q.xdut.xcore.xq1_2.qnpn13g2[ic] @q.xdut.xcore.xq1_3.qnpn13g2[ic] @q.xdut.xcore.xq1_4.qnpn13g2[ic] @q.xdut.xcore.xq1_5.qnpn13g2[ic] @q.xdut.xcore.xq1_6.qnpn13g2[ic] @q.xdut.xcore.xq1_7.qnpn13g2[ic] @q.xdut.xcore.xq1_8.qnpn13g2[ic]
tran 1n 5.4u 0 2n
let ic1 = @q.xdut.xcore.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xq1_2.qnpn13g2[ic] + @q.xdut.xcore.xq1_3.qnpn13g2[ic] + @q.xdut.xcore.xq1_4.qnpn13g2[ic] + @q.xdut.xcore.xq1_5.qnpn13g2[ic] + @q.xdut.xcore.xq1_6.qnpn13g2[ic] + @q.xdut.xcore.xq1_7.qnpn13g2[ic] + @q.xdut.xcore.xq1_8.qnpn13g2[ic]
let half = v(vsrc)[length(v(vsrc))-1]/2
let t_end = time[length(time)-1]

* Preset every result, because a failed meas keeps the value it had
let unset = -1e30
let t_done = unset
let t_read = unset
let t_release = unset
let t_done_fall = unset

* Find the tester's events
meas tran t_done when v(trim_done)=$&half rise=1
meas tran t_read when v(strobe)=$&half rise=1
meas tran t_release when v(trim_start)=$&half fall=1
meas tran t_done_fall when v(trim_done)=$&half fall=1
if t_done lt 0
  echo "sar: trim_done never rose"
  quit 1
end
if t_read lt 0
  echo "sar: no read strobe"
  quit 1
end
if t_release lt 0
  echo "sar: trim_start never fell"
  quit 1
end
if t_done_fall lt 0
  echo "sar: trim_done never fell"
  quit 1
end
if t_read lt t_done + 400n
  echo "sar: the code was read before the search had settled"
  quit 1
end
if t_release lt t_read + 100n
  echo "sar: trim_start fell before trim_static was driven"
  quit 1
end
if t_done_fall lt t_release
  echo "sar: trim_done fell before trim_start"
  quit 1
end
if t_end lt t_release + 600n
  echo "sar: the run ends too soon after the change-over"
  quit 1
end

* The last bit settles on the same clock edge as trim_done, so the code is read 10 ns later
* and the held current 400 ns later, once the bias loop has settled. The change-over is
* judged from 500 ns after trim_start falls to the end of the run.
let t_code = t_done + 10n
let t_held = t_done + 400n
let t_before = t_release - 200n
let t_static = t_release - 10n
let t_settled = t_release + 500n
let missing = 0

* Check that the clock has stopped before the change-over is judged
let clock_late = unset
meas tran clock_late max v(clk) from=$&t_settled to=$&t_end
if clock_late lt -1
  echo "sar: no value for clock_late"
  quit 1
end
if clock_late gt half
  echo "sar: the clock still runs 500 ns after the change-over"
  quit 1
end

* Read the DAC code after the search, the code pins at the strobe and the static pins
let code = 0
let code_read = 0
let code_static = 0
let code_after = 0
let dac_moves = 0
foreach bit 4 3 2 1 0
  let weight = 2^$bit
  let level = unset
  meas tran level find v(TRIM$bit) at=$&t_code
  if level lt -1
    let missing = missing + 1
  end
  let code = code + weight*(level gt half)
  let level = unset
  meas tran level find v(code$bit) at=$&t_read
  if level lt -1
    let missing = missing + 1
  end
  let code_read = code_read + weight*(level gt half)
  let level = unset
  meas tran level find v(trim_static$bit) at=$&t_static
  if level lt -1
    let missing = missing + 1
  end
  let code_static = code_static + weight*(level gt half)
  let level = unset
  meas tran level find v(TRIM$bit) at=$&t_end
  if level lt -1
    let missing = missing + 1
  end
  let code_after = code_after + weight*(level gt half)

* Count DAC bits that leave their rail from the read to the end
  let lowest = unset
  let highest = unset
  meas tran lowest min v(TRIM$bit) from=$&t_code to=$&t_end
  meas tran highest max v(TRIM$bit) from=$&t_code to=$&t_end
  if lowest lt -1
    let missing = missing + 1
  end
  if highest lt -1
    let missing = missing + 1
  end
  let dac_moves = dac_moves + ((highest - lowest) gt 0.1*half)
end

* Stage one's current held by the search and after the change-over
let ic1_done = unset
let ic1_before = unset
let ic1_after_max = unset
let ic1_after_min = unset
let ic1_over_max = unset
let ic1_over_min = unset
meas tran ic1_done find ic1 at=$&t_held
meas tran ic1_before avg ic1 from=$&t_before to=$&t_release
meas tran ic1_after_max max ic1 from=$&t_settled to=$&t_end
meas tran ic1_after_min min ic1 from=$&t_settled to=$&t_end
meas tran ic1_over_max max ic1 from=$&t_release to=$&t_settled
meas tran ic1_over_min min ic1 from=$&t_release to=$&t_settled
foreach result ic1_done ic1_before ic1_after_max ic1_after_min ic1_over_max ic1_over_min
  if $result lt -1
    echo "sar: no value for $result"
    let missing = missing + 1
  end
end
if missing gt 0
  echo "sar: $&missing measurements found no value"
  quit 1
end

if code_read ne code
  echo "sar: the tester read code $&code_read from trim_code, the DAC held $&code"
  quit 1
end
if code_static ne code
  echo "sar: trim_static carries $&code_static, the DAC held $&code"
  quit 1
end
if code_after ne code
  echo "sar: the DAC took $&code_after after the change-over, it held $&code"
  quit 1
end
if dac_moves gt 0
  echo "sar: $&dac_moves DAC bits left their rail after the search"
  quit 1
end

let ic1_ma = ic1_done*1000
let ic1_err_pct = abs(ic1_ma - 2.7)/2.7*100

* Take the larger departure either way from the held current, in % of target
let ic1_step_pct = abs(ic1_after_max - ic1_before)/2.7e-3*100
let departure = abs(ic1_after_min - ic1_before)/2.7e-3*100
if departure gt ic1_step_pct
  let ic1_step_pct = departure
end
let ic1_changeover_pct = abs(ic1_over_max - ic1_before)/2.7e-3*100
let departure = abs(ic1_over_min - ic1_before)/2.7e-3*100
if departure gt ic1_changeover_pct
  let ic1_changeover_pct = departure
end
let t_done_us = t_done*1e6
let t_done_fall_ns = (t_done_fall - t_release)*1e9
print code code_static ic1_ma ic1_err_pct ic1_step_pct ic1_changeover_pct t_done_us t_done_fall_ns
.endc
.end
