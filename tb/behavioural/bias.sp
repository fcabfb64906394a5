* -----------------------------------------------------------------------------
* bias.sp    behavioural bias reference
* -----------------------------------------------------------------------------

.subckt bias nbias vcc vss
.func high(x) {0.5*(1 + tanh(x))}

* Gate voltage appears once vcc is above 1.6 V, as in a start-up circuit.
Bgate gate vss V = 1.1*high((v(vcc,vss) - 1.6)/0.05)
Rout  gate nbias 1k
.ends bias
