* -----------------------------------------------------------------------------
* dcdl.sp    behavioural coarse delay line
* -----------------------------------------------------------------------------

.subckt dcdl in out c0 c1 c2 c3 vdd vss
* lag is the time that the ramp loses while the input direction swings, for
* input edges of 30 ps.
.param base_delay = 100p
.param step_delay = 30p
.param edge       = 30p
.param lag        = 1.05p
.param ramp_rate  = {0.9/(base_delay + 15*step_delay + edge/1.6)}
.param span       = {ramp_rate*edge/0.8}
.func bit(x) {min(1, max(0, 0.5 + 20*(x - 0.6)))}

* Delay code
Bcode  code  0 V = bit(v(c0,vss)) + 2*bit(v(c1,vss)) + 4*bit(v(c2,vss)) + 8*bit(v(c3,vss))
Blevel level 0 V = ramp_rate*(base_delay + step_delay*v(code) - lag) - 0.02

* Input direction
Bdirection direction 0 V = tanh((v(in,vss) - 0.5*v(vdd,vss))/0.06)

* Delay ramp
* The ramp runs between clamps at a slope set by the input direction, and the
* output is a linear function of it. Every time point then lies on a smooth
* waveform, so the delay does not move with the time step. The leak keeps the
* ramp node defined while the direction is still zero on the first Newton
* iterations.
Bramp 0 ramp I = 1e-12*ramp_rate*(max(v(direction), 0)*min(1, (1.02 - v(ramp))/0.01)
+ + min(v(direction), 0)*min(1, (v(ramp) + 0.02)/0.01))
Cramp ramp 0 1p
Rramp ramp 0 100meg

* Output edge
Bout out vss V = v(vdd,vss)*max(0, min(1, 0.5
+ + (v(ramp) - 0.5 - (v(level) - 0.5)*v(direction))/span))
.ends dcdl
