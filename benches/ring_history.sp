Ring band frequency from two histories of its switched-off loads

* One vreg for every ring, the top of the regulator's range at ss 125 C and ff -40 C
.param vring=0.5

* Supplies and band bits
vsup vdd 0 {vdd}
vring vreg 0 {vring}
vlow bitlow 0 0
vhigh bithigh 0 {vdd}
Cw_vreg vreg 0 {cwire}
Cw_bitlow bitlow 0 {cwire}
Cw_bithigh bithigh 0 {cwire}

* Rings of the lowest, a middle and the highest band, each started twice
* Each ring starts on a travelling edge, and every load plate and middle
* node at 0 V or at vdd, the two ends of the charge that a history can leave.
* Band 7 is the middle band because it leaves three series loads on the
* middle nodes of their pairs with the vreg side open, the largest floating
* charge of any band. Band 8 opens only single switches, and it moved by
* under 0.01 % at both corners on the ring whose loads held their charge.
* The converter is left off, because each ring is compared only with itself.

* Band 0, every load plate and middle node started low
xring0low vreg bitlow bitlow bitlow bitlow ckp0low ckn0low 0 ring
Cw_ckp0low ckp0low 0 {cwire}
Cw_ckn0low ckn0low 0 {cwire}
.ic v(xring0low.p1)=0 v(xring0low.n1)={vring} v(xring0low.p2)={vring} v(xring0low.n2)=0
+ v(xring0low.p3)=0 v(xring0low.n3)={vring} v(ckp0low)={vring/2} v(ckn0low)={vring/2}
+ v(xring0low.load3_1p)=0 v(xring0low.load3_1n)=0 v(xring0low.load3_2p)=0 v(xring0low.load3_2n)=0
+ v(xring0low.load3_3p)=0 v(xring0low.load3_3n)=0 v(xring0low.load3_4p)=0 v(xring0low.load3_4n)=0
+ v(xring0low.load2_1p)=0 v(xring0low.load2_1n)=0 v(xring0low.load2_3p)=0 v(xring0low.load2_3n)=0
+ v(xring0low.load1_2p)=0 v(xring0low.load1_2n)=0 v(xring0low.load0_4p)=0 v(xring0low.load0_4n)=0
+ v(xring0low.load32_1p)=0 v(xring0low.load32_1n)=0 v(xring0low.load31_2p)=0 v(xring0low.load31_2n)=0
+ v(xring0low.load30_3p)=0 v(xring0low.load30_3n)=0 v(xring0low.load21_3p)=0 v(xring0low.load21_3n)=0
+ v(xring0low.load20_2p)=0 v(xring0low.load20_2n)=0 v(xring0low.mid32_1p)=0 v(xring0low.mid32_1n)=0
+ v(xring0low.mid31_2p)=0 v(xring0low.mid31_2n)=0 v(xring0low.mid30_3p)=0 v(xring0low.mid30_3n)=0
+ v(xring0low.mid21_3p)=0 v(xring0low.mid21_3n)=0 v(xring0low.mid20_2p)=0 v(xring0low.mid20_2n)=0

* Band 0, every load plate and middle node started high
xring0high vreg bitlow bitlow bitlow bitlow ckp0high ckn0high 0 ring
Cw_ckp0high ckp0high 0 {cwire}
Cw_ckn0high ckn0high 0 {cwire}
.ic v(xring0high.p1)=0 v(xring0high.n1)={vring} v(xring0high.p2)={vring} v(xring0high.n2)=0
+ v(xring0high.p3)=0 v(xring0high.n3)={vring} v(ckp0high)={vring/2} v(ckn0high)={vring/2}
+ v(xring0high.load3_1p)={vdd} v(xring0high.load3_1n)={vdd} v(xring0high.load3_2p)={vdd} v(xring0high.load3_2n)={vdd}
+ v(xring0high.load3_3p)={vdd} v(xring0high.load3_3n)={vdd} v(xring0high.load3_4p)={vdd} v(xring0high.load3_4n)={vdd}
+ v(xring0high.load2_1p)={vdd} v(xring0high.load2_1n)={vdd} v(xring0high.load2_3p)={vdd} v(xring0high.load2_3n)={vdd}
+ v(xring0high.load1_2p)={vdd} v(xring0high.load1_2n)={vdd} v(xring0high.load0_4p)={vdd} v(xring0high.load0_4n)={vdd}
+ v(xring0high.load32_1p)={vdd} v(xring0high.load32_1n)={vdd} v(xring0high.load31_2p)={vdd} v(xring0high.load31_2n)={vdd}
+ v(xring0high.load30_3p)={vdd} v(xring0high.load30_3n)={vdd} v(xring0high.load21_3p)={vdd} v(xring0high.load21_3n)={vdd}
+ v(xring0high.load20_2p)={vdd} v(xring0high.load20_2n)={vdd} v(xring0high.mid32_1p)={vdd} v(xring0high.mid32_1n)={vdd}
+ v(xring0high.mid31_2p)={vdd} v(xring0high.mid31_2n)={vdd} v(xring0high.mid30_3p)={vdd} v(xring0high.mid30_3n)={vdd}
+ v(xring0high.mid21_3p)={vdd} v(xring0high.mid21_3n)={vdd} v(xring0high.mid20_2p)={vdd} v(xring0high.mid20_2n)={vdd}

* Band 7, every load plate and middle node started low
xring7low vreg bithigh bithigh bithigh bitlow ckp7low ckn7low 0 ring
Cw_ckp7low ckp7low 0 {cwire}
Cw_ckn7low ckn7low 0 {cwire}
.ic v(xring7low.p1)=0 v(xring7low.n1)={vring} v(xring7low.p2)={vring} v(xring7low.n2)=0
+ v(xring7low.p3)=0 v(xring7low.n3)={vring} v(ckp7low)={vring/2} v(ckn7low)={vring/2}
+ v(xring7low.load3_1p)=0 v(xring7low.load3_1n)=0 v(xring7low.load3_2p)=0 v(xring7low.load3_2n)=0
+ v(xring7low.load3_3p)=0 v(xring7low.load3_3n)=0 v(xring7low.load3_4p)=0 v(xring7low.load3_4n)=0
+ v(xring7low.load2_1p)=0 v(xring7low.load2_1n)=0 v(xring7low.load2_3p)=0 v(xring7low.load2_3n)=0
+ v(xring7low.load1_2p)=0 v(xring7low.load1_2n)=0 v(xring7low.load0_4p)=0 v(xring7low.load0_4n)=0
+ v(xring7low.load32_1p)=0 v(xring7low.load32_1n)=0 v(xring7low.load31_2p)=0 v(xring7low.load31_2n)=0
+ v(xring7low.load30_3p)=0 v(xring7low.load30_3n)=0 v(xring7low.load21_3p)=0 v(xring7low.load21_3n)=0
+ v(xring7low.load20_2p)=0 v(xring7low.load20_2n)=0 v(xring7low.mid32_1p)=0 v(xring7low.mid32_1n)=0
+ v(xring7low.mid31_2p)=0 v(xring7low.mid31_2n)=0 v(xring7low.mid30_3p)=0 v(xring7low.mid30_3n)=0
+ v(xring7low.mid21_3p)=0 v(xring7low.mid21_3n)=0 v(xring7low.mid20_2p)=0 v(xring7low.mid20_2n)=0

* Band 7, every load plate and middle node started high
xring7high vreg bithigh bithigh bithigh bitlow ckp7high ckn7high 0 ring
Cw_ckp7high ckp7high 0 {cwire}
Cw_ckn7high ckn7high 0 {cwire}
.ic v(xring7high.p1)=0 v(xring7high.n1)={vring} v(xring7high.p2)={vring} v(xring7high.n2)=0
+ v(xring7high.p3)=0 v(xring7high.n3)={vring} v(ckp7high)={vring/2} v(ckn7high)={vring/2}
+ v(xring7high.load3_1p)={vdd} v(xring7high.load3_1n)={vdd} v(xring7high.load3_2p)={vdd} v(xring7high.load3_2n)={vdd}
+ v(xring7high.load3_3p)={vdd} v(xring7high.load3_3n)={vdd} v(xring7high.load3_4p)={vdd} v(xring7high.load3_4n)={vdd}
+ v(xring7high.load2_1p)={vdd} v(xring7high.load2_1n)={vdd} v(xring7high.load2_3p)={vdd} v(xring7high.load2_3n)={vdd}
+ v(xring7high.load1_2p)={vdd} v(xring7high.load1_2n)={vdd} v(xring7high.load0_4p)={vdd} v(xring7high.load0_4n)={vdd}
+ v(xring7high.load32_1p)={vdd} v(xring7high.load32_1n)={vdd} v(xring7high.load31_2p)={vdd} v(xring7high.load31_2n)={vdd}
+ v(xring7high.load30_3p)={vdd} v(xring7high.load30_3n)={vdd} v(xring7high.load21_3p)={vdd} v(xring7high.load21_3n)={vdd}
+ v(xring7high.load20_2p)={vdd} v(xring7high.load20_2n)={vdd} v(xring7high.mid32_1p)={vdd} v(xring7high.mid32_1n)={vdd}
+ v(xring7high.mid31_2p)={vdd} v(xring7high.mid31_2n)={vdd} v(xring7high.mid30_3p)={vdd} v(xring7high.mid30_3n)={vdd}
+ v(xring7high.mid21_3p)={vdd} v(xring7high.mid21_3n)={vdd} v(xring7high.mid20_2p)={vdd} v(xring7high.mid20_2n)={vdd}

* Band 15, every load plate and middle node started low
xring15low vreg bithigh bithigh bithigh bithigh ckp15low ckn15low 0 ring
Cw_ckp15low ckp15low 0 {cwire}
Cw_ckn15low ckn15low 0 {cwire}
.ic v(xring15low.p1)=0 v(xring15low.n1)={vring} v(xring15low.p2)={vring} v(xring15low.n2)=0
+ v(xring15low.p3)=0 v(xring15low.n3)={vring} v(ckp15low)={vring/2} v(ckn15low)={vring/2}
+ v(xring15low.load3_1p)=0 v(xring15low.load3_1n)=0 v(xring15low.load3_2p)=0 v(xring15low.load3_2n)=0
+ v(xring15low.load3_3p)=0 v(xring15low.load3_3n)=0 v(xring15low.load3_4p)=0 v(xring15low.load3_4n)=0
+ v(xring15low.load2_1p)=0 v(xring15low.load2_1n)=0 v(xring15low.load2_3p)=0 v(xring15low.load2_3n)=0
+ v(xring15low.load1_2p)=0 v(xring15low.load1_2n)=0 v(xring15low.load0_4p)=0 v(xring15low.load0_4n)=0
+ v(xring15low.load32_1p)=0 v(xring15low.load32_1n)=0 v(xring15low.load31_2p)=0 v(xring15low.load31_2n)=0
+ v(xring15low.load30_3p)=0 v(xring15low.load30_3n)=0 v(xring15low.load21_3p)=0 v(xring15low.load21_3n)=0
+ v(xring15low.load20_2p)=0 v(xring15low.load20_2n)=0 v(xring15low.mid32_1p)=0 v(xring15low.mid32_1n)=0
+ v(xring15low.mid31_2p)=0 v(xring15low.mid31_2n)=0 v(xring15low.mid30_3p)=0 v(xring15low.mid30_3n)=0
+ v(xring15low.mid21_3p)=0 v(xring15low.mid21_3n)=0 v(xring15low.mid20_2p)=0 v(xring15low.mid20_2n)=0

* Band 15, every load plate and middle node started high
xring15high vreg bithigh bithigh bithigh bithigh ckp15high ckn15high 0 ring
Cw_ckp15high ckp15high 0 {cwire}
Cw_ckn15high ckn15high 0 {cwire}
.ic v(xring15high.p1)=0 v(xring15high.n1)={vring} v(xring15high.p2)={vring} v(xring15high.n2)=0
+ v(xring15high.p3)=0 v(xring15high.n3)={vring} v(ckp15high)={vring/2} v(ckn15high)={vring/2}
+ v(xring15high.load3_1p)={vdd} v(xring15high.load3_1n)={vdd} v(xring15high.load3_2p)={vdd} v(xring15high.load3_2n)={vdd}
+ v(xring15high.load3_3p)={vdd} v(xring15high.load3_3n)={vdd} v(xring15high.load3_4p)={vdd} v(xring15high.load3_4n)={vdd}
+ v(xring15high.load2_1p)={vdd} v(xring15high.load2_1n)={vdd} v(xring15high.load2_3p)={vdd} v(xring15high.load2_3n)={vdd}
+ v(xring15high.load1_2p)={vdd} v(xring15high.load1_2n)={vdd} v(xring15high.load0_4p)={vdd} v(xring15high.load0_4n)={vdd}
+ v(xring15high.load32_1p)={vdd} v(xring15high.load32_1n)={vdd} v(xring15high.load31_2p)={vdd} v(xring15high.load31_2n)={vdd}
+ v(xring15high.load30_3p)={vdd} v(xring15high.load30_3n)={vdd} v(xring15high.load21_3p)={vdd} v(xring15high.load21_3n)={vdd}
+ v(xring15high.load20_2p)={vdd} v(xring15high.load20_2n)={vdd} v(xring15high.mid32_1p)={vdd} v(xring15high.mid32_1n)={vdd}
+ v(xring15high.mid31_2p)={vdd} v(xring15high.mid31_2n)={vdd} v(xring15high.mid30_3p)={vdd} v(xring15high.mid30_3n)={vdd}
+ v(xring15high.mid21_3p)={vdd} v(xring15high.mid21_3n)={vdd} v(xring15high.mid20_2p)={vdd} v(xring15high.mid20_2n)={vdd}

.control
set num_threads=1

* Run to the sequencer's first count, 8 reference cycles of 4 ns, and 5 ns on
* A 4 ps maximum step read the same differences within 0.001 % as 2 ps with
* the converters on, at a third of the CPU time.
tran 1p 37n 0 4p

* Count 8 cycles of each ring from there
let swing0low = v(ckp0low) - v(ckn0low)
meas tran start0low when swing0low=0 rise=1 td=32n
meas tran stop0low when swing0low=0 rise=9 td=32n
let f0low_ghz = 8 / (stop0low - start0low) / 1e9
let swing0high = v(ckp0high) - v(ckn0high)
meas tran start0high when swing0high=0 rise=1 td=32n
meas tran stop0high when swing0high=0 rise=9 td=32n
let f0high_ghz = 8 / (stop0high - start0high) / 1e9
let swing7low = v(ckp7low) - v(ckn7low)
meas tran start7low when swing7low=0 rise=1 td=32n
meas tran stop7low when swing7low=0 rise=9 td=32n
let f7low_ghz = 8 / (stop7low - start7low) / 1e9
let swing7high = v(ckp7high) - v(ckn7high)
meas tran start7high when swing7high=0 rise=1 td=32n
meas tran stop7high when swing7high=0 rise=9 td=32n
let f7high_ghz = 8 / (stop7high - start7high) / 1e9
let swing15low = v(ckp15low) - v(ckn15low)
meas tran start15low when swing15low=0 rise=1 td=32n
meas tran stop15low when swing15low=0 rise=9 td=32n
let f15low_ghz = 8 / (stop15low - start15low) / 1e9
let swing15high = v(ckp15high) - v(ckn15high)
meas tran start15high when swing15high=0 rise=1 td=32n
meas tran stop15high when swing15high=0 rise=9 td=32n
let f15high_ghz = 8 / (stop15high - start15high) / 1e9

* Compare the two starts of each band
let history_band0_pct = abs(f0high_ghz / f0low_ghz - 1) * 100
let history_band7_pct = abs(f7high_ghz / f7low_ghz - 1) * 100
let history_band15_pct = abs(f15high_ghz / f15low_ghz - 1) * 100
let history_max_pct = history_band0_pct
if history_band7_pct > history_max_pct
  let history_max_pct = history_band7_pct
end
if history_band15_pct > history_max_pct
  let history_max_pct = history_band15_pct
end
print f0low_ghz f0high_ghz f7low_ghz f7high_ghz f15low_ghz f15high_ghz
print history_band0_pct history_band7_pct history_band15_pct history_max_pct
rusage totalcputime
.endc
.end
