* Proportional charge pump
.subckt cp_prop up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vp vdd vss

* Bias input and code DAC
Nib ibp ibp sb vss nmos_lvt nfin=4 l=42n ; 2 uA a fin from the 8 uA input
Ncb sb vdd vss vss nmos_lvt nfin=4 l=21n ; same drop as the code switches
Nd0 sum ibp s0 vss nmos_lvt nfin=1 l=42n ; weight 1, 2 uA
Nd1 sum ibp s1 vss nmos_lvt nfin=2 l=42n ; weight 2
Nd2 sum ibp s2 vss nmos_lvt nfin=4 l=42n ; weight 4
Nd3 sum ibp s3 vss nmos_lvt nfin=8 l=42n ; weight 8
Nd4 sum ibp s4 vss nmos_lvt nfin=16 l=42n ; weight 16, gm/ID 19 at 2 uA a fin, tt table
Nc0 s0 icp0 vss vss nmos_lvt nfin=1 l=21n ; 2 uA a fin, as in the diode
Nc1 s1 icp1 vss vss nmos_lvt nfin=2 l=21n ; scaled with its weight
Nc2 s2 icp2 vss vss nmos_lvt nfin=4 l=21n ; scaled with its weight
Nc3 s3 icp3 vss vss nmos_lvt nfin=8 l=21n ; scaled with its weight
Nc4 s4 icp4 vss vss nmos_lvt nfin=16 l=21n ; scaled with its weight
Npx sum sum vdd vdd pmos_lvt nfin=16 l=42n ; gm/ID 14.5 at 2 uA a fin, code 16, tt table
Npm vbn sum vdd vdd pmos_lvt nfin=4 l=42n ; quarter copy saves 24 uA at code 16
Nnd vbn vbn vss vss nmos_lvt nfin=4 l=42n ; quarter of the sink

* Turn off with en low
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n ; local inverter, drives two gates
Nenn enb en vss vss nmos_lvt nfin=1 l=21n ; local inverter, drives two gates
Nof1 ibp enb vss vss nmos_lvt nfin=2 l=21n ; takes the bias current, DAC and tails off
Nof2 vbn enb vss vss nmos_lvt nfin=1 l=21n ; holds the sink gates at vss
Nof3 vr enb vss vss nmos_lvt nfin=1 l=21n ; defines the replica node, which floats otherwise
Nof4 dum enb vss vss nmos_lvt nfin=1 l=21n ; defines the dummy node, which floats otherwise
Npen1 sum en vdd vdd pmos_lvt nfin=1 l=21n ; holds the DAC gate at vdd
Npen2 vbp en vdd vdd pmos_lvt nfin=1 l=21n ; holds the source gate at vdd

* Output sources and steering
Npup sup vbp vdd vdd pmos_slvt nfin=48 l=42n ; gm/ID 22 at 0.67 uA a fin, vsg 0.22 V keeps vbp above the amplifier tail
Npsa vp upb sup vdd pmos_slvt nfin=8 l=21n ; 43 mV drop at 32 uA and vp 0.45 V, tt
Npsb dum up sup vdd pmos_slvt nfin=8 l=21n ; as the output switch
Nsa vp dn sdn vss nmos_lvt nfin=8 l=21n ; keeps sdn above 0.25 V at code 31 and ss, cascodes the sink above vp 0.35 V
Nsb dum dnb sdn vss nmos_lvt nfin=8 l=21n ; as the output switch
Ndn sdn vbn vss vss nmos_lvt nfin=16 l=42n ; gm/ID 19 at 2 uA a fin, code 16, tt table

* Replica branch, always on
Nprp rp vbp vdd vdd pmos_slvt nfin=48 l=42n ; copy of the UP source
Nprs vr vss rp vdd pmos_slvt nfin=8 l=21n ; copy of the on switch
Nrs vr vdd rn vss nmos_lvt nfin=8 l=21n ; copy of the on switch
Nrp rn vbn vss vss nmos_lvt nfin=16 l=42n ; copy of the DN sink

* Replica amplifier, holds vr at vp
Nt1 t1 vbn vss vss nmos_lvt nfin=1 l=42n ; Ip/16 from the sink gate, so gm tracks the replica's gm
Na1 a1 vr t1 vss nmos_slvt nfin=4 l=42n ; gm/ID 33, vgs 0.17 V keeps the tail saturated from vp 0.3 to 0.55 V
Nb1 b1 vp t1 vss nmos_slvt nfin=4 l=42n ; as its pair
Npa1 a1 a1 vdd vdd pmos_slvt nfin=4 l=42n ; vsg 0.17 V at 0.25 uA a fin, four fins for matching
Npb1 b1 b1 vdd vdd pmos_slvt nfin=4 l=42n ; as its pair
Npc1 vbp a1 vdd vdd pmos_slvt nfin=4 l=42n ; 1:1 copy to the output
Npd1 m1 b1 vdd vdd pmos_slvt nfin=4 l=42n ; 1:1 copy to the NMOS mirror
Nm1 m1 m1 vss vss nmos_lvt nfin=4 l=42n ; lets vbp swing below the tail node, four fins for matching
Nn1 vbp m1 vss vss nmos_lvt nfin=4 l=42n ; as its diode
Cc vbp vr {100f*cscale} ; Miller, crossover near 50 MHz at code 16

* Dummy follower, holds dum at vp
Nt2 t2 ibp vss vss nmos_lvt nfin=2 l=42n ; 4 uA tail from the 8 uA input
Na2 a2 vp t2 vss nmos_slvt nfin=4 l=42n ; gm/ID 30 at 0.5 uA a fin, tt table
Nb2 dum dum t2 vss nmos_slvt nfin=4 l=42n ; as the replica pair
Npa2 a2 a2 vdd vdd pmos_lvt nfin=4 l=42n ; vsg 0.2 to 0.3 V keeps a2 near dum, little DIBL offset
Npb2 dum a2 vdd vdd pmos_lvt nfin=4 l=42n ; as its diode
Cdum dum vss {200f*cscale} ; holds dum within 5 mV over a 30 ps single pulse

* Wiring
Cw1 up 0 {cwire}
Cw2 upb 0 {cwire}
Cw3 dn 0 {cwire}
Cw4 dnb 0 {cwire}
Cw5 en 0 {cwire}
Cw6 icp0 0 {cwire}
Cw7 icp1 0 {cwire}
Cw8 icp2 0 {cwire}
Cw9 icp3 0 {cwire}
Cw10 icp4 0 {cwire}
Cw11 ibp 0 {cwire}
Cw12 vp 0 {cwire}
Cw13 vdd 0 {cwire}
Cw14 vss 0 {cwire}
Cw15 sb 0 {cwire}
Cw16 sum 0 {cwire}
Cw17 s0 0 {cwire}
Cw18 s1 0 {cwire}
Cw19 s2 0 {cwire}
Cw20 s3 0 {cwire}
Cw21 s4 0 {cwire}
Cw22 vbn 0 {cwire}
Cw23 enb 0 {cwire}
Cw24 vbp 0 {cwire}
Cw25 sup 0 {cwire}
Cw26 dum 0 {cwire}
Cw27 sdn 0 {cwire}
Cw28 rp 0 {cwire}
Cw29 vr 0 {cwire}
Cw30 rn 0 {cwire}
Cw31 t1 0 {cwire}
Cw32 a1 0 {cwire}
Cw33 b1 0 {cwire}
Cw34 m1 0 {cwire}
Cw35 t2 0 {cwire}
Cw36 a2 0 {cwire}
.ends
