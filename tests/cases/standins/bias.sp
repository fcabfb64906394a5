KHORIS bias stand-in smoke run
* -----------------------------------------------------------------------------
* bias.sp    smoke run of the behavioural bias
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/bias.sp

Vcc   vcc   0 2.5
Xbias nbias vcc 0 bias

* 100 uA drawn from nbias shows the source resistance
Vload_supply load_supply 0 2.5
Xloaded loaded load_supply 0 bias
Iload loaded 0 100u

.control
set failures = 0
op
let nbias_open = v(nbias)
let resistance = (v(nbias) - v(loaded))/100u
echo "nbias = $&nbias_open V"
echo "nbias_resistance = $&resistance ohm"
if nbias_open < 1.0 or nbias_open > 1.2
  set failures = 1
end

* No gate voltage before vcc is up
alter vcc dc = 1.0
op
let nbias_low_supply = v(nbias)
echo "nbias_at_1v_supply = $&nbias_low_supply V"

if $failures
  echo "error: nbias outside 1.0 to 1.2 V"
  quit 1
end
.endc
.end
