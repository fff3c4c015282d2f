gemshunt start-up from a supply ramp
.include ../circuits/gemshunt.sp
.include supply.inc
rin RFIN 0 50
rout RFOUT 0 50

.control
save v(vsrc) v(COMP) @q.xdut.xcore.xq1_1.qnpn13g2[ic] @q.xdut.xcore.xq1_2.qnpn13g2[ic] @q.xdut.xcore.xq1_3.qnpn13g2[ic] @q.xdut.xcore.xq1_4.qnpn13g2[ic] @q.xdut.xcore.xq1_5.qnpn13g2[ic] @q.xdut.xcore.xq1_6.qnpn13g2[ic] @q.xdut.xcore.xq1_7.qnpn13g2[ic] @q.xdut.xcore.xq1_8.qnpn13g2[ic]
tran 1n 1.5u 0 2n
let ic1 = @q.xdut.xcore.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xq1_2.qnpn13g2[ic] + @q.xdut.xcore.xq1_3.qnpn13g2[ic] + @q.xdut.xcore.xq1_4.qnpn13g2[ic] + @q.xdut.xcore.xq1_5.qnpn13g2[ic] + @q.xdut.xcore.xq1_6.qnpn13g2[ic] + @q.xdut.xcore.xq1_7.qnpn13g2[ic] + @q.xdut.xcore.xq1_8.qnpn13g2[ic]
meas tran ic1_final avg ic1 from=1.4u to=1.5u
let level = 0.9*ic1_final
let t_start = -1
meas tran t_start when ic1=$&level rise=1
if t_start lt 0
  echo "startup: stage one never reached 90% of its final current"
  quit 1
end
let startup_ns = t_start*1e9
let ic1_final_ma = ic1_final*1000
print startup_ns ic1_final_ma
.endc
.end
