* Regulated four-stage ring
.subckt ring vreg band0 band1 band2 band3 ckp ckn vss

* The cross-coupled inverters are as strong as the main ones, because the
* stages must not hold equal phases at power-on. At a third of this strength
* the ring can stay latched in that state (ss and ff at 125 C).

* Stage 1, fed crossed from stage 4 so that the loop inverts
Nmain1p_n p1 ckn vss vss nmos_lvt nfin=192 l=42n ; 42n against flicker, 10.7 uA a fin at 0.45 V, 2 mA at 4 GHz, tt
Nmain1p_p p1 ckn vreg vreg pmos_lvt nfin=192 l=42n ; equal to the NMOS, ckp rise and fall within 6 % at tt
Nmain1n_n n1 ckp vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Nmain1n_p n1 ckp vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase
Ncross1p_n p1 n1 vss vss nmos_lvt nfin=192 l=42n ; equal to the main NMOS, latch-free with margin
Ncross1p_p p1 n1 vreg vreg pmos_lvt nfin=192 l=42n ; equal to the main PMOS
Ncross1n_n n1 p1 vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Ncross1n_p n1 p1 vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase

* Stage 2
Nmain2p_n p2 p1 vss vss nmos_lvt nfin=192 l=42n ; as stage 1
Nmain2p_p p2 p1 vreg vreg pmos_lvt nfin=192 l=42n ; as stage 1
Nmain2n_n n2 n1 vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Nmain2n_p n2 n1 vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase
Ncross2p_n p2 n2 vss vss nmos_lvt nfin=192 l=42n ; as stage 1
Ncross2p_p p2 n2 vreg vreg pmos_lvt nfin=192 l=42n ; as stage 1
Ncross2n_n n2 p2 vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Ncross2n_p n2 p2 vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase

* Stage 3
Nmain3p_n p3 p2 vss vss nmos_lvt nfin=192 l=42n ; as stage 1
Nmain3p_p p3 p2 vreg vreg pmos_lvt nfin=192 l=42n ; as stage 1
Nmain3n_n n3 n2 vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Nmain3n_p n3 n2 vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase
Ncross3p_n p3 n3 vss vss nmos_lvt nfin=192 l=42n ; as stage 1
Ncross3p_p p3 n3 vreg vreg pmos_lvt nfin=192 l=42n ; as stage 1
Ncross3n_n n3 p3 vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Ncross3n_p n3 p3 vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase

* Stage 4
Nmain4p_n ckp p3 vss vss nmos_lvt nfin=192 l=42n ; as stage 1
Nmain4p_p ckp p3 vreg vreg pmos_lvt nfin=192 l=42n ; as stage 1
Nmain4n_n ckn n3 vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Nmain4n_p ckn n3 vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase
Ncross4p_n ckp ckn vss vss nmos_lvt nfin=192 l=42n ; as stage 1
Ncross4p_p ckp ckn vreg vreg pmos_lvt nfin=192 l=42n ; as stage 1
Ncross4n_n ckn ckp vss vss nmos_lvt nfin=192 l=42n ; as the p phase
Ncross4n_p ckn ckp vreg vreg pmos_lvt nfin=192 l=42n ; as the p phase

* Every band load is a capacitor returned to vreg through PMOS switches that
* the band bits drive directly, so a low bit adds load and code 15 is the
* fastest band. Loads behind two switches in series are on only while both
* bits are low. These products bend the binary weights so that every step
* is about 7 %, and the decoder needs no supply.

* A resistor across each load, and one from each middle node to the same
* ring node, leave no charge on the far side of an open switch. The plate
* then swings with its ring node between vss and vreg, at least vdd - vreg
* below the switch's gate. Without them a band's frequency at one vreg
* followed the charge of its last switching, by up to 6 % in band 7 at ff.
* A resistor from each plate to vreg would hold the plate's mean at vreg,
* and its peak would reach the gate above about 0.465 V of vreg at ss.

* Load while band3 low
Cload3_1p p1 load3_1p {51.1f*cscale}
Rload3_1p p1 load3_1p {78k*rscale} ; 4 ns with its load, 8 time constants in the sequencer's 32 ns before a count
Nsw3_1p load3_1p band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF, Ron*C 4 ps at vsg 0.4 V (12 kOhm a fin, tt)
Cload3_1n n1 load3_1n {51.1f*cscale}
Rload3_1n n1 load3_1n {78k*rscale} ; 4 ns with its load
Nsw3_1n load3_1n band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF of its load
Cload3_2p p2 load3_2p {51.1f*cscale}
Rload3_2p p2 load3_2p {78k*rscale} ; 4 ns with its load
Nsw3_2p load3_2p band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF of its load
Cload3_2n n2 load3_2n {51.1f*cscale}
Rload3_2n n2 load3_2n {78k*rscale} ; 4 ns with its load
Nsw3_2n load3_2n band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF of its load
Cload3_3p p3 load3_3p {51.1f*cscale}
Rload3_3p p3 load3_3p {78k*rscale} ; 4 ns with its load
Nsw3_3p load3_3p band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF of its load
Cload3_3n n3 load3_3n {51.1f*cscale}
Rload3_3n n3 load3_3n {78k*rscale} ; 4 ns with its load
Nsw3_3n load3_3n band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF of its load
Cload3_4p ckp load3_4p {51.1f*cscale}
Rload3_4p ckp load3_4p {78k*rscale} ; 4 ns with its load
Nsw3_4p load3_4p band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF of its load
Cload3_4n ckn load3_4n {51.1f*cscale}
Rload3_4n ckn load3_4n {78k*rscale} ; 4 ns with its load
Nsw3_4n load3_4n band3 vreg vreg pmos_slvt nfin=153 l=21n ; 3 fins a fF of its load

* Load while band2 low
Cload2_1p p1 load2_1p {48.1f*cscale}
Rload2_1p p1 load2_1p {83k*rscale} ; 4 ns with its load
Nsw2_1p load2_1p band2 vreg vreg pmos_slvt nfin=144 l=21n ; 3 fins a fF of its load
Cload2_1n n1 load2_1n {48.1f*cscale}
Rload2_1n n1 load2_1n {83k*rscale} ; 4 ns with its load
Nsw2_1n load2_1n band2 vreg vreg pmos_slvt nfin=144 l=21n ; 3 fins a fF of its load
Cload2_3p p3 load2_3p {48.1f*cscale}
Rload2_3p p3 load2_3p {83k*rscale} ; 4 ns with its load
Nsw2_3p load2_3p band2 vreg vreg pmos_slvt nfin=144 l=21n ; 3 fins a fF of its load
Cload2_3n n3 load2_3n {48.1f*cscale}
Rload2_3n n3 load2_3n {83k*rscale} ; 4 ns with its load
Nsw2_3n load2_3n band2 vreg vreg pmos_slvt nfin=144 l=21n ; 3 fins a fF of its load

* Load while band1 low
Cload1_2p p2 load1_2p {50.7f*cscale}
Rload1_2p p2 load1_2p {79k*rscale} ; 4 ns with its load
Nsw1_2p load1_2p band1 vreg vreg pmos_slvt nfin=152 l=21n ; 3 fins a fF of its load
Cload1_2n n2 load1_2n {50.7f*cscale}
Rload1_2n n2 load1_2n {79k*rscale} ; 4 ns with its load
Nsw1_2n load1_2n band1 vreg vreg pmos_slvt nfin=152 l=21n ; 3 fins a fF of its load

* Load while band0 low
Cload0_4p ckp load0_4p {24.7f*cscale}
Rload0_4p ckp load0_4p {162k*rscale} ; 4 ns with its load
Nsw0_4p load0_4p band0 vreg vreg pmos_slvt nfin=74 l=21n ; 3 fins a fF of its load
Cload0_4n ckn load0_4n {24.7f*cscale}
Rload0_4n ckn load0_4n {162k*rscale} ; 4 ns with its load
Nsw0_4n load0_4n band0 vreg vreg pmos_slvt nfin=74 l=21n ; 3 fins a fF of its load

* Load while band3 and band2 low
Cload32_1p p1 load32_1p {88.1f*cscale}
Rload32_1p p1 load32_1p {45k*rscale} ; 4 ns with its load
Nsw32_1pa load32_1p band3 mid32_1p vreg pmos_slvt nfin=529 l=21n ; 6 fins a fF, so the pair in series matches a single switch
Nsw32_1pb mid32_1p band2 vreg vreg pmos_slvt nfin=529 l=21n ; 6 fins a fF, so the pair in series matches a single switch
Rmid32_1p mid32_1p p1 {45k*rscale} ; as its load's, to the same ring node
Cload32_1n n1 load32_1n {88.1f*cscale}
Rload32_1n n1 load32_1n {45k*rscale} ; 4 ns with its load
Nsw32_1na load32_1n band3 mid32_1n vreg pmos_slvt nfin=529 l=21n ; 6 fins a fF of its load
Nsw32_1nb mid32_1n band2 vreg vreg pmos_slvt nfin=529 l=21n ; 6 fins a fF of its load
Rmid32_1n mid32_1n n1 {45k*rscale} ; as its load's, to the same ring node

* Load while band3 and band1 low
Cload31_2p p2 load31_2p {45.1f*cscale}
Rload31_2p p2 load31_2p {89k*rscale} ; 4 ns with its load
Nsw31_2pa load31_2p band3 mid31_2p vreg pmos_slvt nfin=271 l=21n ; 6 fins a fF of its load
Nsw31_2pb mid31_2p band1 vreg vreg pmos_slvt nfin=271 l=21n ; 6 fins a fF of its load
Rmid31_2p mid31_2p p2 {89k*rscale} ; as its load's, to the same ring node
Cload31_2n n2 load31_2n {45.1f*cscale}
Rload31_2n n2 load31_2n {89k*rscale} ; 4 ns with its load
Nsw31_2na load31_2n band3 mid31_2n vreg pmos_slvt nfin=271 l=21n ; 6 fins a fF of its load
Nsw31_2nb mid31_2n band1 vreg vreg pmos_slvt nfin=271 l=21n ; 6 fins a fF of its load
Rmid31_2n mid31_2n n2 {89k*rscale} ; as its load's, to the same ring node

* Load while band3 and band0 low
Cload30_3p p3 load30_3p {26.2f*cscale}
Rload30_3p p3 load30_3p {153k*rscale} ; 4 ns with its load
Nsw30_3pa load30_3p band3 mid30_3p vreg pmos_slvt nfin=157 l=21n ; 6 fins a fF of its load
Nsw30_3pb mid30_3p band0 vreg vreg pmos_slvt nfin=157 l=21n ; 6 fins a fF of its load
Rmid30_3p mid30_3p p3 {153k*rscale} ; as its load's, to the same ring node
Cload30_3n n3 load30_3n {26.2f*cscale}
Rload30_3n n3 load30_3n {153k*rscale} ; 4 ns with its load
Nsw30_3na load30_3n band3 mid30_3n vreg pmos_slvt nfin=157 l=21n ; 6 fins a fF of its load
Nsw30_3nb mid30_3n band0 vreg vreg pmos_slvt nfin=157 l=21n ; 6 fins a fF of its load
Rmid30_3n mid30_3n n3 {153k*rscale} ; as its load's, to the same ring node

* Load while band2 and band1 low
Cload21_3p p3 load21_3p {24.9f*cscale}
Rload21_3p p3 load21_3p {161k*rscale} ; 4 ns with its load
Nsw21_3pa load21_3p band2 mid21_3p vreg pmos_slvt nfin=149 l=21n ; 6 fins a fF of its load
Nsw21_3pb mid21_3p band1 vreg vreg pmos_slvt nfin=149 l=21n ; 6 fins a fF of its load
Rmid21_3p mid21_3p p3 {161k*rscale} ; as its load's, to the same ring node
Cload21_3n n3 load21_3n {24.9f*cscale}
Rload21_3n n3 load21_3n {161k*rscale} ; 4 ns with its load
Nsw21_3na load21_3n band2 mid21_3n vreg pmos_slvt nfin=149 l=21n ; 6 fins a fF of its load
Nsw21_3nb mid21_3n band1 vreg vreg pmos_slvt nfin=149 l=21n ; 6 fins a fF of its load
Rmid21_3n mid21_3n n3 {161k*rscale} ; as its load's, to the same ring node

* Load while band2 and band0 low
Cload20_2p p2 load20_2p {12.5f*cscale}
Rload20_2p p2 load20_2p {320k*rscale} ; 4 ns with its load
Nsw20_2pa load20_2p band2 mid20_2p vreg pmos_slvt nfin=75 l=21n ; 6 fins a fF of its load
Nsw20_2pb mid20_2p band0 vreg vreg pmos_slvt nfin=75 l=21n ; 6 fins a fF of its load
Rmid20_2p mid20_2p p2 {320k*rscale} ; as its load's, to the same ring node
Cload20_2n n2 load20_2n {12.5f*cscale}
Rload20_2n n2 load20_2n {320k*rscale} ; 4 ns with its load
Nsw20_2na load20_2n band2 mid20_2n vreg pmos_slvt nfin=75 l=21n ; 6 fins a fF of its load
Nsw20_2nb mid20_2n band0 vreg vreg pmos_slvt nfin=75 l=21n ; 6 fins a fF of its load
Rmid20_2n mid20_2n n2 {320k*rscale} ; as its load's, to the same ring node

* Wiring
Cw_vreg vreg 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
Cw_vss vss 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_n3 n3 0 {cwire}
Cw_load3_1p load3_1p 0 {cwire}
Cw_load3_1n load3_1n 0 {cwire}
Cw_load3_2p load3_2p 0 {cwire}
Cw_load3_2n load3_2n 0 {cwire}
Cw_load3_3p load3_3p 0 {cwire}
Cw_load3_3n load3_3n 0 {cwire}
Cw_load3_4p load3_4p 0 {cwire}
Cw_load3_4n load3_4n 0 {cwire}
Cw_load2_1p load2_1p 0 {cwire}
Cw_load2_1n load2_1n 0 {cwire}
Cw_load2_3p load2_3p 0 {cwire}
Cw_load2_3n load2_3n 0 {cwire}
Cw_load1_2p load1_2p 0 {cwire}
Cw_load1_2n load1_2n 0 {cwire}
Cw_load0_4p load0_4p 0 {cwire}
Cw_load0_4n load0_4n 0 {cwire}
Cw_load32_1p load32_1p 0 {cwire}
Cw_mid32_1p mid32_1p 0 {cwire}
Cw_load32_1n load32_1n 0 {cwire}
Cw_mid32_1n mid32_1n 0 {cwire}
Cw_load31_2p load31_2p 0 {cwire}
Cw_mid31_2p mid31_2p 0 {cwire}
Cw_load31_2n load31_2n 0 {cwire}
Cw_mid31_2n mid31_2n 0 {cwire}
Cw_load30_3p load30_3p 0 {cwire}
Cw_mid30_3p mid30_3p 0 {cwire}
Cw_load30_3n load30_3n 0 {cwire}
Cw_mid30_3n mid30_3n 0 {cwire}
Cw_load21_3p load21_3p 0 {cwire}
Cw_mid21_3p mid21_3p 0 {cwire}
Cw_load21_3n load21_3n 0 {cwire}
Cw_mid21_3n mid21_3n 0 {cwire}
Cw_load20_2p load20_2p 0 {cwire}
Cw_mid20_2p mid20_2p 0 {cwire}
Cw_load20_2n load20_2n 0 {cwire}
Cw_mid20_2n mid20_2n 0 {cwire}
.ends
