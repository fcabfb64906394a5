* -----------------------------------------------------------------------------
* bbpd.sp    behavioural bang-bang phase detector
* -----------------------------------------------------------------------------

.subckt bbpd clk d q vdd vss
* settle is the time from the clock threshold crossing to the slave decision.
.param clock_to_q = 200p
.param edge       = 30p
.param slope      = {1/10p}
.param track      = 2p
.param settle     = 17.5p
.param ramp_rate  = {0.9/(clock_to_q + edge/1.6)}
.param level      = {ramp_rate*(clock_to_q - settle) - 0.02}
.param span       = {ramp_rate*edge/0.8}
.func high(x) {0.5*(1 + tanh(x))}
.func start() {high((1e-12 - time)/1e-13)}

* ---- Edge ramps --------------------------------------------------------------

* Clock and data each drive a clamped ramp of the same slope, so both cross zero
* exactly 1/slope after their threshold crossing and the lags cancel. The 100 Mohm
* leaks keep the integrating nodes defined on the first Newton iterations.
Bclock_direction clock_direction 0 V = tanh((v(clk,vss) - 0.5*v(vdd,vss))/0.06)
Bclock 0 clock I = 1e-12*slope*(max(v(clock_direction), 0)*min(1, (1 - v(clock))/0.01)
+ + min(v(clock_direction), 0)*min(1, (v(clock) + 1)/0.01))
Cclock clock 0 1p
Rclock clock 0 100meg

Bdata_direction data_direction 0 V = tanh((v(d,vss) - 0.5*v(vdd,vss))/0.06)
Bdata 0 data I = 1e-12*slope*(max(v(data_direction), 0)*min(1, (1 - v(data))/0.01)
+ + min(v(data_direction), 0)*min(1, (v(data) + 1)/0.01))
Cdata data 0 1p
Rdata data 0 100meg

* ---- Sampling latch ----------------------------------------------------------

* Before the clock ramp reaches the window the master is held at zero. Inside
* the window it integrates the data ramp, and a window symmetric in time
* weighs the data value at the clock crossing. After it the master regenerates.
Bbefore before 0 V = min(1, max(0, 0.5 - 10*(v(clock) + 0.5)))
Bafter  after  0 V = min(1, max(0, 0.5 + 10*(v(clock) - 0.5)))
Bwindow window 0 V = high((v(clock) + 0.5)/0.05)*high((0.5 - v(clock))/0.05)

Bmaster 0 master I = 1e-12/track*(v(window)*v(data)
+ - v(before)*v(master)
+ + v(after)*(tanh(v(master)/0.05) - v(master)))
Cmaster master 0 1p
Rmaster master 0 100meg

* Slave follows the master once it has regenerated and holds otherwise. It
* starts low at the operating point.
Bslave 0 slave I = 1e-12/track*(v(after)*(tanh(v(master)/0.05) - v(slave))
+ + (1 - v(after))*(tanh(v(slave)/0.05) - v(slave))
+ + 100*start()*(-1 - v(slave)))
Cslave slave 0 1p

* ---- Clock-to-q delay --------------------------------------------------------

Bdirection direction 0 V = tanh(v(slave)/0.05)
Bramp 0 ramp I = 1e-12*ramp_rate*(max(v(direction), 0)*min(1, (1.02 - v(ramp))/0.01)
+ + min(v(direction), 0)*min(1, (v(ramp) + 0.02)/0.01))
Cramp ramp 0 1p
Rramp ramp 0 100meg
Bq q vss V = v(vdd,vss)*max(0, min(1, 0.5
+ + (v(ramp) - 0.5 - (level - 0.5)*v(direction))/span))
.ends bbpd
