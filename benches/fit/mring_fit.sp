* -----------------------------------------------------------------------------
* mring_fit.sp    behavioural multiplexed ring, fitted at the corner
* -----------------------------------------------------------------------------

* The loop bench fits stage_rate, fine_gain and swing at its corner, so the
* defaults only start the fit.

.subckt mring_fit out_p out_n ph_p ph_n ref_p ref_n sel_p sel_n b0 b1 b2 b3 vtune
+ nbias vcc vss
+ params: stage_rate=1.818e10 stage_gain=3 band_step=1.09 fine_gain=-0.5435 fine_mid=0.915 swing=0.4
.func high(x) {0.5*(1 + tanh(x))}
.func bit(x) {min(1, max(0, 0.5 + 10*(x - 1.25)))}

* ---- Band and fine tuning ----------------------------------------------------

Bband band 0 V = bit(v(b0,vss)) + 2*bit(v(b1,vss)) + 4*bit(v(b2,vss)) + 8*bit(v(b3,vss))

* Every stage runs at this rate, in units of 1e10/s, so the ring frequency
* scales with it exactly. A lower vtune carries less latch current and gives a
* faster ring, 12.5% across the 0.80 to 1.03 V that the DAC gives.
Brate rate 0 V = 1e-10*stage_rate*pow(band_step, v(band) - 8)
+ *max(0.1, 1 + fine_gain*(v(vtune,vss) - fine_mid))

* The stage gain is zero at the operating point and reaches its value 10 ps
* into the transient, because Newton often fails on a ring with its full gain.
* One small charge then sets the ring running from its unstable balance.
Bgain gain 0 V = stage_gain*min(1, time/10e-12)
Ikick 0 first PULSE(0 10u 0 10p 10p 20p 1)

* ---- Multiplexer -------------------------------------------------------------

Bselect select 0 V = high(v(sel_p,sel_n)/0.05)
Bmux 0 mux I = 1e-2*v(rate)*(v(select)*tanh(v(gain)*v(ref_p,ref_n)/swing)
+ + (1 - v(select))*tanh(v(gain)*v(last)) - v(mux))
Cmux mux 0 1p

* ---- Delay stages ------------------------------------------------------------

* The ring is crossed between the multiplexer and the first stage, so the
* multiplexer sees out_p with its own polarity and ph_p leads out_p by T/4.
Bfirst  0 first  I = 1e-2*v(rate)*(-tanh(v(gain)*v(mux)) - v(first))
Bsecond 0 second I = 1e-2*v(rate)*(tanh(v(gain)*v(first)) - v(second))
Blast   0 last   I = 1e-2*v(rate)*(tanh(v(gain)*v(second)) - v(last))
Cfirst  first  0 1p
Csecond second 0 1p
Clast   last   0 1p

* The leaks keep the stage nodes defined while the rate node is still zero on
* the first Newton iteration.
Rmux    mux    0 100meg
Rfirst  first  0 100meg
Rsecond second 0 100meg
Rlast   last   0 100meg

* ---- CML outputs -------------------------------------------------------------

* The stages settle to about 80% of their limit within half a period, so the
* outputs pass through one more limiter to reach full CML levels.
Btail  tail  0   V = 0.5*swing*high((v(nbias,vss) - 0.7)/0.05)
Bout_p out_p vss V = v(vcc,vss) - v(tail)*(1 - tanh(stage_gain*v(last)))
Bout_n out_n vss V = v(vcc,vss) - v(tail)*(1 + tanh(stage_gain*v(last)))
Bph_p  ph_p  vss V = v(vcc,vss) - v(tail)*(1 - tanh(stage_gain*v(first)))
Bph_n  ph_n  vss V = v(vcc,vss) - v(tail)*(1 + tanh(stage_gain*v(first)))
.ends mring_fit
