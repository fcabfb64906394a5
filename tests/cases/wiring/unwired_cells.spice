* unwired_cells.spice    DAC and level_up without a fast-settle port
.subckt tune_dac vtune f0 f1 f2 f3 f4 f5 f6 f7 f8 nbias vcc vss
XMO vraw vraw vss vss sg13_hv_nmos w=2u l=1u
XRF vraw vtune vss rppd w=0.5u l=48u
.ends tune_dac
.subckt level_up in out vdd vcc vss
.ends level_up
