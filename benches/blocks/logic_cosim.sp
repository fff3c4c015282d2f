* Trim logic co-simulation

* Supply and tester
vvcc vcc 0 {vdd}
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 320n 0 321n {vdd})
vstart trim_start 0 pwl(0 0 537n 0 538n {vdd} 3237n {vdd} 3238n 0)

xlogic clk rst_n trim_start comp trim4 trim3 trim2 trim1 trim0 trim_done vcc trim_logic

* Target in LSB, between codes 19 and 20
vtarget target 0 19.3

* Weight the trim levels as the DAC does, in LSB
bsum sum 0 v=(16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/v(vcc)

* Settle like the bias loop, 50 ns time constant
rloop sum settled 50k
cloop settled 0 1p

* Compare with the target, comp high while below it
bcomp comp 0 v=v(vcc)/2*(1+tanh((v(target)-v(settled))/0.02))

.control
echo "logic_cosim: running the search"
tran 0.1n 4u 0 0.2n

* Preset results so that a failed measurement shows
let code = -1
let t_done = -1
let t_done_fall = -1
let half = v(vcc)[0] / 2
let low = v(vcc)[0] / 10
let high = v(vcc)[0] * 9 / 10

* Find the search end
meas tran t_done when v(trim_done)=$&half rise=1
meas tran t_done_fall when v(trim_done)=$&half fall=1

* Read the code after the search
meas tran bit4 find v(trim4) at=3.9u
meas tran bit3 find v(trim3) at=3.9u
meas tran bit2 find v(trim2) at=3.9u
meas tran bit1 find v(trim1) at=3.9u
meas tran bit0 find v(trim0) at=3.9u
* Compare with gt, because > is an output redirect in a control block
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let expected = ceil(v(target)[0]) - 1

let t_done_us = t_done * 1e6
let t_done_fall_us = t_done_fall * 1e6
echo "code = $&code"
echo "expected = $&expected"
echo "t_done_us = $&t_done_us"
echo "t_done_fall_us = $&t_done_fall_us"

* Check every trim edge and level, all bits rise during the search
foreach bit 4 3 2 1 0
  let rise = -1
  meas tran rise trig v(trim$bit) val=$&low rise=1 targ v(trim$bit) val=$&high rise=1
  meas tran top max v(trim$bit)
  let rise_ns = rise * 1e9
  echo "trim_rise_ns_$bit = $&rise_ns"
  echo "trim_high_$bit = $&top"
end
let fall = -1
meas tran fall trig v(trim3) val=$&high fall=1 targ v(trim3) val=$&low fall=1
meas tran bottom min v(trim3) from=2u to=4u
let fall_ns = fall * 1e9
echo "trim_fall_ns_3 = $&fall_ns"
echo "trim_low_3 = $&bottom"

if t_done lt 0
  echo "logic_cosim: FAIL, trim_done never rose"
  quit 1
end
if code ne expected
  echo "logic_cosim: FAIL, code $&code found, $&expected expected"
  quit 1
end
echo "logic_cosim: pass"
.endc
