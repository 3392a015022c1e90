* Integral charge pump
.subckt cp_int up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibi vx vdd vss

* Bias input and code DAC
* Every mirror runs at 16 to 31 nA a fin at code 16, in weak inversion at gm/ID 30 to 38,
* so a pair's sigma is gm/ID x 20 mV x sqrt(1/n1 + 1/n2) and only fins bring it down.
Nib ibi ibi vss vss nmos_lvt nfin=128 l=42n ; 15.6 nA a fin from the 2 uA input, 32 units of 4 fins
Nd0 d0 ibi vss vss nmos_lvt nfin=4 l=42n ; weight 1, 62.5 nA, 36 % sigma at code 1
Nd1 d1 ibi vss vss nmos_lvt nfin=8 l=42n ; weight 2
Nd2 d2 ibi vss vss nmos_lvt nfin=16 l=42n ; weight 4
Nd3 d3 ibi vss vss nmos_lvt nfin=32 l=42n ; weight 8
Nd4 d4 ibi vss vss nmos_lvt nfin=64 l=42n ; weight 16, 11 % sigma against the diode
Nc0 sum icp0 d0 vss nmos_rvt nfin=2 l=42n ; off bit leaks 0.2 nA at ss 125 C, rvt
Nc1 sum icp1 d1 vss nmos_rvt nfin=2 l=42n ; drop is harmless, the DAC keeps 0.3 V
Nc2 sum icp2 d2 vss nmos_rvt nfin=2 l=42n ; drop is harmless, the DAC keeps 0.3 V
Nc3 sum icp3 d3 vss nmos_rvt nfin=4 l=42n ; drop is harmless, the DAC keeps 0.3 V
Nc4 sum icp4 d4 vss nmos_rvt nfin=8 l=42n ; 0.1 V drop at 1 uA, the DAC keeps 0.39 V
Npx sum sum vdd vdd pmos_rvt nfin=32 l=42n ; rvt leaks 0.37 nA a fin at ss 125 C, a fifth of code 1's 2 nA a fin
Npm vbn sum vdd vdd pmos_rvt nfin=25 l=42n ; 25 of 32 takes back the DIBL gain of the chain, 16 % sigma
Nnd vbn vbn vss vss nmos_rvt nfin=64 l=42n ; same as the sink, 13 % sigma against it

* Turn off with en low
Nenp enb en vdd vdd pmos_lvt nfin=1 l=21n ; local inverter, drives two gates
Nenn enb en vss vss nmos_lvt nfin=1 l=21n ; local inverter, drives two gates
Nof1 ibi enb vss vss nmos_lvt nfin=2 l=21n ; takes the bias current, DAC and tails off
Nof2 vbn enb vss vss nmos_lvt nfin=1 l=21n ; holds the sink gates at vss
Nof3 vr enb vss vss nmos_rvt nfin=1 l=42n ; defines the replica node, rvt leaks 0.1 nA into it at ss 125 C
Nof4 dum enb vss vss nmos_rvt nfin=1 l=42n ; defines the dummy node, which floats otherwise
Npen1 sum en vdd vdd pmos_lvt nfin=1 l=21n ; holds the DAC gate at vdd
Npen2 vbp en vdd vdd pmos_lvt nfin=1 l=21n ; holds the source gate at vdd

* Output sources
Npup sup vbp vdd vdd pmos_rvt nfin=32 l=42n ; 15 % sigma against its replica, rvt leaks a fifth of code 1 at ss 125 C
Ndn sdn vbn vss vss nmos_rvt nfin=64 l=42n ; 13 % sigma against its replica at gm/ID 38, rvt leaks 0.1 nA a fin at ss 125 C

* Steering
* Each pump reaches vx only while it alone is on: UP through two series switches
* on up and not dn, DN on dn and not up. While both are on, both steer into the
* dummy, so the mismatch of UP and DN no longer multiplies the detector's reset time.
* The switches keep one fin, because their channel charge goes into vx. A switch's
* offset moves only its drop, which the replica and the dummy path copy.
Npsc su2 dn sup vdd pmos_rvt nfin=1 l=42n ; off while dn is on
Npsa vx upb su2 vdd pmos_rvt nfin=1 l=42n ; one fin keeps channel charge into vx small, 2 uA at most
Npsb su3 up sup vdd pmos_rvt nfin=1 l=42n ; dummy while up is off
Npsd su3 dnb sup vdd pmos_rvt nfin=1 l=42n ; dummy while dn is on
Npse dum vss su3 vdd pmos_rvt nfin=1 l=42n ; always on, gives the dummy path the output's two drops
Nsa vx dn sn2 vss nmos_lvt nfin=1 l=42n ; lvt brings its channel charge near the PMOS switch's
Nsc sn2 upb sdn vss nmos_lvt nfin=1 l=42n ; off while up is on
Nsb sn3 dnb sdn vss nmos_lvt nfin=1 l=42n ; dummy while dn is off
Nsd sn3 up sdn vss nmos_lvt nfin=1 l=42n ; dummy while up is on
Nse dum vdd sn3 vss nmos_lvt nfin=1 l=42n ; always on, gives the dummy path the output's two drops

* Replica branch, always on
Nprp rp vbp vdd vdd pmos_rvt nfin=32 l=42n ; copy of the UP source
Nprs rp2 vss rp vdd pmos_rvt nfin=1 l=42n ; copy of the on switches
Nprt vr vss rp2 vdd pmos_rvt nfin=1 l=42n ; copy of the on switches
Nrs vr vdd rn2 vss nmos_lvt nfin=1 l=42n ; copy of the on switches
Nrt rn2 vdd rn vss nmos_lvt nfin=1 l=42n ; copy of the on switches
Nrp rn vbn vss vss nmos_rvt nfin=64 l=42n ; copy of the DN sink

* Replica amplifier, holds vr at vx
Nt1 t1 vbn vss vss nmos_rvt nfin=16 l=42n ; Ip/4 from the sink gate, so gm tracks the replica and stays above leakage at ss
Na1 a1 vr t1 vss nmos_slvt nfin=4 l=42n ; vgs near 0.1 V keeps the tail saturated from vx 0.3 to 0.55 V
Nb1 b1 vx t1 vss nmos_slvt nfin=4 l=42n ; as its pair
Npa1 a1 a1 vdd vdd pmos_lvt nfin=4 l=42n ; vsg 0.17 V at 31 nA a fin, four fins for matching
Npb1 b1 b1 vdd vdd pmos_lvt nfin=4 l=42n ; as its pair
Npc1 vbp a1 vdd vdd pmos_lvt nfin=4 l=42n ; 1:1 copy to the output
Npd1 m1 b1 vdd vdd pmos_lvt nfin=4 l=42n ; 1:1 copy to the NMOS mirror
Nm1 m1 m1 vss vss nmos_lvt nfin=4 l=42n ; lets vbp swing below the tail node, four fins for matching
Nn1 vbp m1 vss vss nmos_lvt nfin=4 l=42n ; as its diode
Cc vbp vr {100f*cscale} ; Miller, crossover near 8 MHz at code 16

* Dummy follower, holds dum at vx
Nt2 t2 ibi vss vss nmos_lvt nfin=64 l=42n ; 1 uA tail, dum slews 20 mV/ns
Na2 a2 vx t2 vss nmos_slvt nfin=32 l=42n ; 5 mV sigma, its 2 fF of gate hangs on vx and the operating point starts it settled
Nb2 dum dum t2 vss nmos_slvt nfin=32 l=42n ; as its pair
Npa2 a2 a2 vdd vdd pmos_lvt nfin=32 l=42n ; 16 nA a fin, 5 mV sigma, keeps a2 near dum
Npb2 dum a2 vdd vdd pmos_lvt nfin=32 l=42n ; as its diode
Cdum dum vss {50f*cscale} ; dum moves 1.2 mV over a 30 ps single pulse at code 31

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
Cw11 ibi 0 {cwire}
Cw12 vx 0 {cwire}
Cw13 vdd 0 {cwire}
Cw14 vss 0 {cwire}
Cw15 d0 0 {cwire}
Cw16 d1 0 {cwire}
Cw17 d2 0 {cwire}
Cw18 d3 0 {cwire}
Cw19 d4 0 {cwire}
Cw20 sum 0 {cwire}
Cw21 vbn 0 {cwire}
Cw22 enb 0 {cwire}
Cw23 vbp 0 {cwire}
Cw24 sup 0 {cwire}
Cw25 dum 0 {cwire}
Cw26 sdn 0 {cwire}
Cw27 rp 0 {cwire}
Cw28 vr 0 {cwire}
Cw29 rn 0 {cwire}
Cw30 t1 0 {cwire}
Cw31 a1 0 {cwire}
Cw32 b1 0 {cwire}
Cw33 m1 0 {cwire}
Cw34 t2 0 {cwire}
Cw35 a2 0 {cwire}
Cw36 su2 0 {cwire}
Cw37 sn2 0 {cwire}
Cw38 rp2 0 {cwire}
Cw39 rn2 0 {cwire}
Cw40 su3 0 {cwire}
Cw41 sn3 0 {cwire}
.ends
