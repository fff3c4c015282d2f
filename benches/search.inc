* Trim search at DC: MSB first, keep a bit while COMP is high
* Shell variables carry the code, because every op starts a new plot.
set vdd_level = "$&v(vsrc)"
set code = 0
* The last pass, of weight 0, applies the code found and leaves it unchanged.
foreach bitweight 16 8 4 2 1 0
  let trial = $code + $bitweight
  set trialcode = "$&trial"
  let level4 = floor(trial/16)*$vdd_level
  let level3 = (floor(trial/8) - 2*floor(trial/16))*$vdd_level
  let level2 = (floor(trial/4) - 2*floor(trial/8))*$vdd_level
  let level1 = (floor(trial/2) - 2*floor(trial/4))*$vdd_level
  let level0 = (trial - 2*floor(trial/2))*$vdd_level
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  if v(comp) > 0.5*$vdd_level
    set code = $trialcode
  end
end
let code = $code
let ic1_ma = 1000*(@q.xdut.xcore.xq1_1.qnpn13g2[ic] + @q.xdut.xcore.xq1_2.qnpn13g2[ic] + @q.xdut.xcore.xq1_3.qnpn13g2[ic] + @q.xdut.xcore.xq1_4.qnpn13g2[ic] + @q.xdut.xcore.xq1_5.qnpn13g2[ic] + @q.xdut.xcore.xq1_6.qnpn13g2[ic] + @q.xdut.xcore.xq1_7.qnpn13g2[ic] + @q.xdut.xcore.xq1_8.qnpn13g2[ic])
print code ic1_ma
