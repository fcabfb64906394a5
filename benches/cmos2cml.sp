injector bench: cmos2cml from a dtc-sized driver into the ring's reference pair
* -----------------------------------------------------------------------------
* cmos2cml.sp    edge and delay of the reference injector
* -----------------------------------------------------------------------------

* ---- Supplies and bias -------------------------------------------------------
Vdd   vdd   0  {vdd}
Vcc   vcc   0  {vcc}
XRb   vcc   nbias 0 rppd w=2u l=21.5u                                              ; 0.5 mA at tt
XMb   nbias nbias 0 0 sg13_hv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* ---- Reference edge ----------------------------------------------------------
* 100 MHz through 50 ohm into a refbuf-sized inverter, then an inverter the
* size of the dtc output stage.
Vref  src   0  pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
Rsrc  src   s  50
XMd1  r     s  0   0   sg13_lv_nmos w=1u  l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMd2  r     s  vdd vdd sg13_lv_pmos w=2u  l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMd3  in    r  0   0   sg13_lv_nmos w=6u  l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XMd4  in    r  vdd vdd sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u

* ---- Block under test --------------------------------------------------------
Xdut  in    out_p out_n nbias vdd vcc 0 cmos2cml

* ---- Load: reference pair of the ring multiplexer ----------------------------
XCw1  out_p 0  cparasitic c=10f                                                    ; estimated wire to the ring
XCw2  out_n 0  cparasitic c=10f                                                    ; estimated wire to the ring
XQl1  cp    out_p el 0 npn13G2 Nx=4
XQl2  cn    out_n el 0 npn13G2 Nx=4
XRl1  vcc   cp 0 rppd w=2u l=2.4u
XRl2  vcc   cn 0 rppd w=2u l=2.4u
XMl   el    nbias 0 0 sg13_hv_nmos w=80u l=1u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u

.options method=trap

* The edge is taken on the differential output, which is what the reference
* pair switches on, at the second rising edge.
.control
tran 1p 14n 0 2p
let diff = v(out_p) - v(out_n)
meas tran supply find v(vdd) at=11.9n
meas tran low    find diff at=11.9n
meas tran high   find diff at=13.9n
meas tran vlow   find v(out_p) at=11.9n
meas tran vtop   find v(out_n) at=11.9n
let half  = 0.5*supply
let lev20 = low + 0.2*(high - low)
let lev80 = low + 0.8*(high - low)
meas tran tin    when v(in)=$&half rise=2
meas tran t20    when diff=$&lev20 rise=1 from=11.9n
meas tran t80    when diff=$&lev80 rise=1 from=11.9n
meas tran tcross when diff=0 rise=1 from=11.9n
let edge_ps  = (t80 - t20)*1e12
let delay_ps = (tcross - tin)*1e12
let swing_mv = (vtop - vlow)*1e3
print edge_ps delay_ps swing_mv
.endc

.end
