* Proportional charge pump
.subckt cp_prop up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vp vdd vss

* Bias input and code DAC
* Every mirror is a stack of four 42 nm devices, so each behaves as one
* 168 nm device. The sigma beside each stack is gm/ID * 20 mV / sqrt(fins in
* the stack), gm/ID at tt and code 16.
Niba ibp ibp ib1 vss nmos_lvt nfin=32 l=42n ; 1 uA a fin from the 32 uA input, gm/ID 14, sigma 2.5 %
Nibb ib1 ibp ib2 vss nmos_lvt nfin=32 l=42n
Nibc ib2 ibp ib3 vss nmos_lvt nfin=32 l=42n
Nibd ib3 ibp sb vss nmos_lvt nfin=32 l=42n
Ncb sb vdd vss vss nmos_lvt nfin=32 l=21n ; same drop as the code switches
Nd0a sum ibp d01 vss nmos_lvt nfin=2 l=42n ; weight 1, 2 uA, sigma 9.9 %
Nd0b d01 ibp d02 vss nmos_lvt nfin=2 l=42n
Nd0c d02 ibp d03 vss nmos_lvt nfin=2 l=42n
Nd0d d03 ibp s0 vss nmos_lvt nfin=2 l=42n
Nd1a sum ibp d11 vss nmos_lvt nfin=4 l=42n ; weight 2, sigma 7.0 %
Nd1b d11 ibp d12 vss nmos_lvt nfin=4 l=42n
Nd1c d12 ibp d13 vss nmos_lvt nfin=4 l=42n
Nd1d d13 ibp s1 vss nmos_lvt nfin=4 l=42n
Nd2a sum ibp d21 vss nmos_lvt nfin=8 l=42n ; weight 4, sigma 4.9 %
Nd2b d21 ibp d22 vss nmos_lvt nfin=8 l=42n
Nd2c d22 ibp d23 vss nmos_lvt nfin=8 l=42n
Nd2d d23 ibp s2 vss nmos_lvt nfin=8 l=42n
Nd3a sum ibp d31 vss nmos_lvt nfin=16 l=42n ; weight 8, sigma 3.5 %
Nd3b d31 ibp d32 vss nmos_lvt nfin=16 l=42n
Nd3c d32 ibp d33 vss nmos_lvt nfin=16 l=42n
Nd3d d33 ibp s3 vss nmos_lvt nfin=16 l=42n
Nd4a sum ibp d41 vss nmos_lvt nfin=32 l=42n ; weight 16, sigma 2.5 %
Nd4b d41 ibp d42 vss nmos_lvt nfin=32 l=42n
Nd4c d42 ibp d43 vss nmos_lvt nfin=32 l=42n
Nd4d d43 ibp s4 vss nmos_lvt nfin=32 l=42n
Nc0 s0 icp0 vss vss nmos_lvt nfin=2 l=21n ; 1 uA a fin, as Ncb
Nc1 s1 icp1 vss vss nmos_lvt nfin=4 l=21n ; 1 uA a fin, as Ncb
Nc2 s2 icp2 vss vss nmos_lvt nfin=8 l=21n ; 1 uA a fin, as Ncb
Nc3 s3 icp3 vss vss nmos_lvt nfin=16 l=21n ; 1 uA a fin, as Ncb
Nc4 s4 icp4 vss vss nmos_lvt nfin=32 l=21n ; 1 uA a fin, as Ncb
Npxa sum sum px1 vdd pmos_lvt nfin=64 l=42n ; 0.5 uA a fin at code 16, gm/ID 14, sigma 1.8 %
Npxb px1 sum px2 vdd pmos_lvt nfin=64 l=42n
Npxc px2 sum px3 vdd pmos_lvt nfin=64 l=42n
Npxd px3 sum vdd vdd pmos_lvt nfin=64 l=42n
Npma vbn sum pm1 vdd pmos_lvt nfin=64 l=42n ; 1:1 copy of Npx, sigma 1.8 %
Npmb pm1 sum pm2 vdd pmos_lvt nfin=64 l=42n
Npmc pm2 sum pm3 vdd pmos_lvt nfin=64 l=42n
Npmd pm3 sum vdd vdd pmos_lvt nfin=64 l=42n
Nnda vbn vbn nd1 vss nmos_lvt nfin=32 l=42n ; 1 uA a fin at code 16, gm/ID 14, sigma 2.5 %
Nndb nd1 vbn nd2 vss nmos_lvt nfin=32 l=42n
Nndc nd2 vbn nd3 vss nmos_lvt nfin=32 l=42n
Nndd nd3 vbn vss vss nmos_lvt nfin=32 l=42n

* Turn off with en low
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n ; local inverter, drives two gates
Nenn enb en vss vss nmos_lvt nfin=1 l=21n ; local inverter, drives two gates
Nof1 ibp enb vss vss nmos_lvt nfin=4 l=21n ; takes the bias current, DAC and tails off
Nof2 vbn enb vss vss nmos_lvt nfin=2 l=21n ; holds the sink gates at vss
Nof3 vr enb vss vss nmos_lvt nfin=1 l=21n ; defines the replica node, which floats otherwise
Nof4 dum enb vss vss nmos_lvt nfin=1 l=21n ; defines the dummy node, which floats otherwise
Npen1 sum en vdd vdd pmos_lvt nfin=1 l=21n ; holds the DAC gate at vdd
Npen2 vbp en vdd vdd pmos_lvt nfin=1 l=21n ; holds the source gate at vdd

* Output sources and steering
Npupa sup vbp uq1 vdd pmos_slvt nfin=48 l=42n ; 0.67 uA a fin at code 16, weak inversion for headroom, gm/ID about 26, sigma 3.7 %
Npupb uq1 vbp uq2 vdd pmos_slvt nfin=48 l=42n
Npupc uq2 vbp uq3 vdd pmos_slvt nfin=48 l=42n
Npupd uq3 vbp vdd vdd pmos_slvt nfin=48 l=42n
Npsa vp upb sup vdd pmos_slvt nfin=8 l=21n ; 43 mV drop at 32 uA and vp 0.45 V, tt
Npsb dum up sup vdd pmos_slvt nfin=8 l=21n ; as the output switch
Nsa vp dn sdn vss nmos_lvt nfin=8 l=21n ; cascodes the sink above vp 0.35 V
Nsb dum dnb sdn vss nmos_lvt nfin=8 l=21n ; as the output switch
Ndna sdn vbn dq1 vss nmos_lvt nfin=32 l=42n ; copy of Nnd, sigma 2.5 %
Ndnb dq1 vbn dq2 vss nmos_lvt nfin=32 l=42n
Ndnc dq2 vbn dq3 vss nmos_lvt nfin=32 l=42n
Ndnd dq3 vbn vss vss nmos_lvt nfin=32 l=42n

* Replica branch, always on
Nprpa rp vbp rq1 vdd pmos_slvt nfin=48 l=42n ; copy of the UP source, sigma 3.7 %
Nprpb rq1 vbp rq2 vdd pmos_slvt nfin=48 l=42n
Nprpc rq2 vbp rq3 vdd pmos_slvt nfin=48 l=42n
Nprpd rq3 vbp vdd vdd pmos_slvt nfin=48 l=42n
Nprs vr vss rp vdd pmos_slvt nfin=8 l=21n ; copy of the on switch
Nrs vr vdd rn vss nmos_lvt nfin=8 l=21n ; copy of the on switch
Nrpa rn vbn nq1 vss nmos_lvt nfin=32 l=42n ; copy of the DN sink, sigma 2.5 %
Nrpb nq1 vbn nq2 vss nmos_lvt nfin=32 l=42n
Nrpc nq2 vbn nq3 vss nmos_lvt nfin=32 l=42n
Nrpd nq3 vbn vss vss nmos_lvt nfin=32 l=42n

* Replica amplifier, holds vr at vp
Nt1a t1 vbn tq1 vss nmos_lvt nfin=2 l=42n ; Ip/16 from the sink gate, so gm tracks the replica's gm
Nt1b tq1 vbn tq2 vss nmos_lvt nfin=2 l=42n
Nt1c tq2 vbn tq3 vss nmos_lvt nfin=2 l=42n
Nt1d tq3 vbn vss vss nmos_lvt nfin=2 l=42n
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
Nt2a t2 ibp wq1 vss nmos_lvt nfin=4 l=42n ; 4 uA tail, copy of Nib
Nt2b wq1 ibp wq2 vss nmos_lvt nfin=4 l=42n
Nt2c wq2 ibp wq3 vss nmos_lvt nfin=4 l=42n
Nt2d wq3 ibp vss vss nmos_lvt nfin=4 l=42n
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
Cw37 ib1 0 {cwire}
Cw38 ib2 0 {cwire}
Cw39 ib3 0 {cwire}
Cw40 d01 0 {cwire}
Cw41 d02 0 {cwire}
Cw42 d03 0 {cwire}
Cw43 d11 0 {cwire}
Cw44 d12 0 {cwire}
Cw45 d13 0 {cwire}
Cw46 d21 0 {cwire}
Cw47 d22 0 {cwire}
Cw48 d23 0 {cwire}
Cw49 d31 0 {cwire}
Cw50 d32 0 {cwire}
Cw51 d33 0 {cwire}
Cw52 d41 0 {cwire}
Cw53 d42 0 {cwire}
Cw54 d43 0 {cwire}
Cw55 px1 0 {cwire}
Cw56 px2 0 {cwire}
Cw57 px3 0 {cwire}
Cw58 pm1 0 {cwire}
Cw59 pm2 0 {cwire}
Cw60 pm3 0 {cwire}
Cw61 nd1 0 {cwire}
Cw62 nd2 0 {cwire}
Cw63 nd3 0 {cwire}
Cw64 uq1 0 {cwire}
Cw65 uq2 0 {cwire}
Cw66 uq3 0 {cwire}
Cw67 dq1 0 {cwire}
Cw68 dq2 0 {cwire}
Cw69 dq3 0 {cwire}
Cw70 rq1 0 {cwire}
Cw71 rq2 0 {cwire}
Cw72 rq3 0 {cwire}
Cw73 nq1 0 {cwire}
Cw74 nq2 0 {cwire}
Cw75 nq3 0 {cwire}
Cw76 tq1 0 {cwire}
Cw77 tq2 0 {cwire}
Cw78 tq3 0 {cwire}
Cw79 wq1 0 {cwire}
Cw80 wq2 0 {cwire}
Cw81 wq3 0 {cwire}
.ends
