* drift after the search replayed at DC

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


* replay the search: a bit is kept while va stays above vb
op
let level = v(code4)
set high = "$&level"
set code = 0
foreach bit 4 3 2 1 0
  alter vcode$bit dc = $high
  op
  let above = v(va) - v(vb)
  let weight = 2^$bit
  if above > 0
    let trial = $code + weight
    set code = "$&trial"
  else
    alter vcode$bit dc = 0
  end
  echo "bit $bit: va - vb = $&above V"
end
echo "trim_code = $code"

* sweep temperature with the code held
dc temp 105 -40 -5
write drift.raw v(vref)
.endc
.end
