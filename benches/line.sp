* line regulation at three trim codes

.include $ROOT/benches/dc_rig.spice

Vvdd vdd 0 {vdd}

.control
op
let level = v(code4)
set high = "$&level"
set worst = 0

* sweep the battery at code 16, 0 and 31
foreach code 16 0 31
  if $code = 0
    alter vcode4 dc = 0
  end
  if $code = 31
    alter vcode4 dc = $high
    alter vcode3 dc = $high
    alter vcode2 dc = $high
    alter vcode1 dc = $high
    alter vcode0 dc = $high
  end
  dc vvdd 3.6 2.4 -0.05
  if $code = 16
    write line.raw v(vref)
  end
  meas dc vmax max v(vref)
  meas dc vmin min v(vref)
  let spread = (vmax - vmin) * 1e3
  echo "line_mv_code$code = $&spread"
  if spread > $worst
    set worst = "$&spread"
  end
end
echo "line_mv = $worst"
.endc
.end
