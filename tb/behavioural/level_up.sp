* -----------------------------------------------------------------------------
* level_up.sp    behavioural 1.2 V to 2.5 V logic converter
* -----------------------------------------------------------------------------

.subckt level_up in out vdd vcc vss
* lag is the time that the ramp loses while the input direction swings, for
* input edges of 30 ps.
.param delay     = 500p
.param edge      = 50p
.param lag       = 1.05p
.param ramp_rate = {0.9/(delay + edge/1.6)}
.param level     = {ramp_rate*(delay - lag) - 0.02}
.param span      = {ramp_rate*edge/0.8}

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
Bout out vss V = v(vcc,vss)*max(0, min(1, 0.5
+ + (v(ramp) - 0.5 - (level - 0.5)*v(direction))/span))
.ends level_up
