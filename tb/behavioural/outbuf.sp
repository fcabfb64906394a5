* -----------------------------------------------------------------------------
* outbuf.sp    behavioural CML output buffer
* -----------------------------------------------------------------------------

.subckt outbuf in_p in_n out_p out_n nbias vcc vss
* lag is the time that the ramp loses while the input direction swings, for
* input edges of 30 ps.
.param delay     = 20p
.param edge      = 30p
.param lag       = 1.05p
.param swing     = 0.4
.param ramp_rate = {0.9/(delay + edge/1.6)}
.param level     = {ramp_rate*(delay - lag) - 0.02}
.param span      = {ramp_rate*edge/0.8}
.func high(x) {0.5*(1 + tanh(x))}

* Input direction
Bdirection direction 0 V = tanh(v(in_p,in_n)/0.04)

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

* CML output
Bstate state 0   V = max(0, min(1, 0.5 + (v(ramp) - 0.5 - (level - 0.5)*v(direction))/span))
Btail  tail  0   V = swing*high((v(nbias,vss) - 0.7)/0.05)
Bout_p out_p vss V = v(vcc,vss) - v(tail)*(1 - v(state))
Bout_n out_n vss V = v(vcc,vss) - v(tail)*v(state)
.ends outbuf
