* line regulation at three trim codes

.include $ROOT/spice/pawgap_core.spice

Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* trim code from the logic through its output resistance
Vcode4 code4 0 {dvdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Rtrim4 code4 trim4 1k
Rtrim3 code3 trim3 1k
Rtrim2 code2 trim2 1k
Rtrim1 code1 trim1 1k
Rtrim0 code0 trim0 1k

Xcore trim4 trim3 trim2 trim1 trim0 vref va vb ready vdd dvdd 0 pawgap_core

* ADC reference buffer
Rload vref 0 10meg
Cload vref 0 2p

.nodeset v(xcore.pg)={vdd-0.85} v(va)=0.62 v(vb)=0.62 v(vref)=1 v(xcore.xmirror.ng)=1.4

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
