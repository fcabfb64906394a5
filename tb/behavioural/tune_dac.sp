* -----------------------------------------------------------------------------
* tune_dac.sp    behavioural fine tuning DAC with filter
* -----------------------------------------------------------------------------

.subckt tune_dac vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 fast nbias vcc vss
.param vtune_zero = 1.03
.param vtune_full = 0.80
.param filter_r   = 10k
.param filter_c   = 2.274p
.func high(x) {0.5*(1 + tanh(x))}
.func bit(x) {min(1, max(0, 0.5 + 10*(x - 1.25)))}

* Input code
Bcode code 0 V = bit(v(f0,vss)) + 2*bit(v(f1,vss)) + 4*bit(v(f2,vss)) + 8*bit(v(f3,vss))
+ + 16*bit(v(f4,vss)) + 32*bit(v(f5,vss)) + 64*bit(v(f6,vss)) + 128*bit(v(f7,vss))
+ + 256*bit(v(f8,vss))

* Output filter
* vtune is the gate of the output diode, so it falls as the code rises and
* the ring speeds up. It collapses without nbias, because the DAC currents are
* mirrored from it.
Bdac dac vss V = (vtune_zero + (vtune_full - vtune_zero)*v(code)/511)
+ *high((v(nbias,vss) - 0.7)/0.05)
Rfilter dac   vtune {filter_r}
Cfilter vtune vss   {filter_c}

* Fast-settle bypass, 2 kohm while fast is high
Bbypass dac vtune I = v(dac,vtune)/2k*bit(v(fast,vss))
.ends tune_dac
