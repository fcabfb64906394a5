KHORIS bbpd stand-in smoke run
* -----------------------------------------------------------------------------
* bbpd.sp    smoke run of the behavioural phase detector
* -----------------------------------------------------------------------------

.include ../../../tb/behavioural/bbpd.sp

* A 100 MHz clock samples 3.2 GHz data whose rising edge comes before the
* clock edge by the skew of each case. 10 ns is exactly 32 data periods, so
* every clock edge sees the same skew.

.param data_first = {1n - 4*312.5p - 15p}

Vdd     vdd    0 1.2
Vclk    clk    0 PULSE(0 1.2 {1n - 15p}         30p 30p 4.97n   10n)
Vlead5  lead5  0 PULSE(0 1.2 {data_first - 5p}   30p 30p 126.25p 312.5p)
Vlead02 lead02 0 PULSE(0 1.2 {data_first - 0.2p} 30p 30p 126.25p 312.5p)
Vlag02  lag02  0 PULSE(0 1.2 {data_first + 0.2p} 30p 30p 126.25p 312.5p)
Vlag5   lag5   0 PULSE(0 1.2 {data_first + 5p}   30p 30p 126.25p 312.5p)

Xlead5  clk lead5  q_lead5  vdd 0 bbpd
Xlead02 clk lead02 q_lead02 vdd 0 bbpd
Xlag02  clk lag02  q_lag02  vdd 0 bbpd
Xlag5   clk lag5   q_lag5   vdd 0 bbpd

.options method=trap
.tran 1p 24n 0 2p

.control
set failures = 0
run
* Second decision of each case, high when the data edge leads
let expected = vector(4)*0
let expected[0] = 1
let expected[1] = 1
let index = 0
foreach name lead5 lead02 lag02 lag5
  meas tran decision find v(q_{$name}) at=14n
  echo "q_{$name} = $&decision V"
  if (decision > 0.6) ne expected[index]
    echo "error: wrong decision for $name"
    set failures = 1
  end
  let index = index + 1
end

* Clock to q on the first decision of the leading case
let clock_edge = -1
let q_edge = -1
meas tran clock_edge when v(clk)=0.6 rise=1
meas tran q_edge when v(q_lead5)=0.6 rise=1
if q_edge < 0
  echo "error: q never rose"
  set failures = 1
else
  let clock_to_q = (q_edge - clock_edge)*1e12
  echo "clock_to_q = $&clock_to_q ps"
end

if $failures
  quit 1
end
.endc
.end
