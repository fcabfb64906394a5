outbuf swing and duty into the serializer load at 1.6, 2.4 and 3.2 GHz
* -----------------------------------------------------------------------------
* outbuf.sp    output buffer into the serializer load
* -----------------------------------------------------------------------------
* The ring's CML output at each frequency is a trapezoid behind 200 ohm, about
* the ring's load resistance. Its swing and edge are the smallest swing and
* the slowest 20 to 80% edge of the ring bench's runs within 4% of that
* frequency over the three corners (schematic, CI run of ef87210), rounded
* down and up. The ramp is that edge over 0.6.
*
* frequency   differential swing   20 to 80%   ramp
* 1.6 GHz     600 mV               139 ps      235 ps
* 2.4 GHz     560 mV                96 ps      160 ps
* 3.2 GHz     530 mV                73 ps      125 ps

.param period = 312.5p
.param ramp   = 125p
.param swing  = 0.265
.param start  = 1n

* ---- Supplies and bias -------------------------------------------------------
Vcc    vcc      0  {vcc}
Vdut   vcc_dut  0  {vcc}
Xbias  nbias    vcc 0 bias

* ---- Ring clock --------------------------------------------------------------
Vp    ring_p  0  pulse({vcc} {vcc-swing} {start} {ramp} {ramp} {period/2-ramp} {period})
Vn    ring_n  0  pulse({vcc-swing} {vcc} {start} {ramp} {ramp} {period/2-ramp} {period})
Rp    ring_p  in_p  200
Rn    ring_n  in_n  200

* ---- Buffer and load ---------------------------------------------------------
Xdut   in_p in_n out_p out_n nbias vcc_dut 0 outbuf
Xload  out_p out_n clk_p clk_n 0 serializer_load

* ---- Analysis ----------------------------------------------------------------
* The pair starts from an operating point with one side carrying the whole
* tail, and self-heating then skews its duty (by about 0.7% over the fifth to
* eighth periods at 3.2 GHz, tt) until the two devices share the heat, over
* a few ns. Each frequency therefore runs 30 ns before its four judged
* periods. The first crossing falls, so rise k opens the high phase that fall
* k + 1 closes. A measure that fails leaves its swing or duty at zero, which
* fails the row.
.options method=trap

.control
compose periods values 625p 416.667p 312.5p
compose ramps   values 235p 160p 125p
compose swings  values 0.300 0.280 0.265
compose labels  values 1600 2400 3200
let swing_min = 1e3
let duty_error_max = 0
let index = 0

while index < 3
  let this_period = periods[index]
  let this_ramp = ramps[index]
  let this_swing = swings[index]
  let label = labels[index]
  alterparam period = $&this_period
  alterparam ramp = $&this_ramp
  alterparam swing = $&this_swing
  reset
  let count = floor(30n / this_period + 0.5) + 4
  let t_stop = 1n + count * this_period
  let t_from = 1n + (count - 4) * this_period
  let t_step = this_period / 200
  tran $&t_step $&t_stop 0 $&t_step
  rusage all

  let clk = v(clk_p) - v(clk_n)
  let swing_mv = 0
  let duty = 0
  let first = count - 4
  let second = count - 3
  let third = count - 2
  let fourth = count - 1
  meas tran high max clk from=$&t_from to=$&t_stop
  meas tran low min clk from=$&t_from to=$&t_stop
  meas tran rise_a when clk=0 rise=$&first
  meas tran rise_b when clk=0 rise=$&second
  meas tran rise_c when clk=0 rise=$&third
  meas tran rise_d when clk=0 rise=$&fourth
  meas tran rise_e when clk=0 rise=$&count
  meas tran fall_b when clk=0 fall=$&second
  meas tran fall_c when clk=0 fall=$&third
  meas tran fall_d when clk=0 fall=$&fourth
  meas tran fall_e when clk=0 fall=$&count
  let swing_mv = (high - low) * 1e3
  let high_time = fall_b + fall_c + fall_d + fall_e - rise_a - rise_b - rise_c - rise_d
  let duty = high_time / (rise_e - rise_a) * 100
  let duty_error = abs(duty - 50)
  echo "swing_mv_$&label = $&swing_mv"
  echo "duty_pct_$&label = $&duty"
  echo "duty_error_pct_$&label = $&duty_error"
  if swing_mv < swing_min
    let swing_min = swing_mv
  end
  if duty_error > duty_error_max
    let duty_error_max = duty_error
  end

  if index = 2
    meas tran i_dut avg i(vdut) from=$&t_from to=$&t_stop
    meas tran v_dut avg v(vcc_dut) from=$&t_from to=$&t_stop
    let power = -i_dut * v_dut * 1e3
    echo "power_mw = $&power"
  end
  let index = index + 1
end

echo "swing_min_mv = $&swing_min"
echo "duty_error_max_pct = $&duty_error_max"
.endc

.end
