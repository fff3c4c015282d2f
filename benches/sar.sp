gemshunt trim search in transient with the logic
.include ../circuits/gemshunt.sp
.include trim_logic.inc

* Supply through a bond wire from a ramped source, tester reference
vsupply vsrc 0 dc {vdd} pwl(0 0 200n {vdd})
lbond vsrc vbond 0.5n
rbond vbond VCC 0.2
iref 0 IREF dc 100u

* Tester: 10 MHz clock, reset released at 1 us, trim_start at 1.5 us
vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vrst rst_n 0 pwl(0 0 1u 0 1.001u {vdd})
vstart trim_start 0 pwl(0 0 1.5u 0 1.501u {vdd})

xdut RFIN RFOUT VCC 0 IREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP gemshunt
xlogic clk rst_n trim_start COMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 trim_done VCC trim_logic
rin RFIN 0 50
rout RFOUT 0 50

.control
save v(trim_done) v(TRIM4) v(TRIM3) v(TRIM2) v(TRIM1) v(TRIM0) v(COMP) v(vsrc)
save @q.xdut.xcore.xq1_1.qnpn13g2[ic] @q.xdut.xcore.xq1_2.qnpn13g2[ic] @q.xdut.xcore.xq1_3.qnpn13g2[ic] @q.xdut.xcore.xq1_4.qnpn13g2[ic] @q.xdut.xcore.xq1_5.qnpn13g2[ic] @q.xdut.xcore.xq1_6.qnpn13g2[ic] @q.xdut.xcore.xq1_7.qnpn13g2[ic] @q.xdut.xcore.xq1_8.qnpn13g2[ic]
tran 1n 4.4u 0 2n
let ic1 = @q.xdut.xcore.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xq1_2.qnpn13g2[ic] + @q.xdut.xcore.xq1_3.qnpn13g2[ic] + @q.xdut.xcore.xq1_4.qnpn13g2[ic] + @q.xdut.xcore.xq1_5.qnpn13g2[ic] + @q.xdut.xcore.xq1_6.qnpn13g2[ic] + @q.xdut.xcore.xq1_7.qnpn13g2[ic] + @q.xdut.xcore.xq1_8.qnpn13g2[ic]
let half = v(vsrc)[length(v(vsrc))-1]/2
let t_done = -1
meas tran t_done when v(trim_done)=$&half rise=1
if t_done lt 0
  echo "sar: trim_done never rose"
  quit 1
end
* The last bit settles on the same clock edge as trim_done, so the code is read 10 ns later
* and the held current 400 ns later, once the bias loop has settled.
let t_code = t_done + 10n
let t_held = t_done + 400n
meas tran ic1_done find ic1 at=$&t_held
meas tran bit4 find v(TRIM4) at=$&t_code
meas tran bit3 find v(TRIM3) at=$&t_code
meas tran bit2 find v(TRIM2) at=$&t_code
meas tran bit1 find v(TRIM1) at=$&t_code
meas tran bit0 find v(TRIM0) at=$&t_code
let code = 16*(bit4 gt half) + 8*(bit3 gt half) + 4*(bit2 gt half) + 2*(bit1 gt half) + (bit0 gt half)
let ic1_ma = ic1_done*1000
let ic1_err_pct = abs(ic1_ma - 2.7)/2.7*100
let t_done_us = t_done*1e6
print code ic1_ma ic1_err_pct t_done_us
.endc
.end
