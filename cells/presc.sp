* Johnson prescaler by 8
.subckt presc ck ck8 q0 q1 q2 q3 vdd vss

* stage 0, takes the buffered last stage so the ring inverts once
* In every first stage the clock PMOS sits next to x, because the other order lets the stack's
* charge lift x while the clock is high.
Ns0p1 s0x ck s0s vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns0p2 s0s q3 vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns0n1 s0x q3 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns0p3 s0y ck vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Ns0n2 s0y s0x s0m1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns0n3 s0m1 ck vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns0p4 s0 s0y vdd vdd pmos_lvt nfin=2 l=21n ; two gates and a buffer, 2 fins
Ns0n4 s0 ck s0m2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns0n5 s0m2 s0y vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table

* stage 1, with the correction term s0 & (s2 | s3)
Ns1p1 s1x ck s1s vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns1p2 s1s s0 vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns1p3 s1u s2 vdd vdd pmos_lvt nfin=2 l=21n ; correction path only, 2 fins
Ns1p4 s1s s3 s1u vdd pmos_lvt nfin=2 l=21n ; correction path only, 2 fins
Ns1n1 s1x s0 s1m1 vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins
Ns1n2 s1m1 s2 vss vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins
Ns1n3 s1m1 s3 vss vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins
Ns1p5 s1y ck vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Ns1n4 s1y s1x s1m2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns1n5 s1m2 ck vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns1p6 s1 s1y vdd vdd pmos_lvt nfin=2 l=21n ; one gate and a buffer, 2 fins
Ns1n6 s1 ck s1m3 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns1n7 s1m3 s1y vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table

* stage 2
Ns2p1 s2x ck s2s vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns2p2 s2s s1 vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns2n1 s2x s1 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns2p3 s2y ck vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Ns2n2 s2y s2x s2m1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns2n3 s2m1 ck vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns2p4 s2 s2y vdd vdd pmos_lvt nfin=2 l=21n ; three gates and a buffer, 2 fins
Ns2n4 s2 ck s2m2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns2n5 s2m2 s2y vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table

* stage 3
Ns3p1 s3x ck s3s vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns3p2 s3s s2 vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns3n1 s3x s2 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns3p3 s3y ck vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Ns3n2 s3y s3x s3m1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns3n3 s3m1 ck vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns3p4 s3 s3y vdd vdd pmos_lvt nfin=2 l=21n ; three gates and two buffers, 2 fins
Ns3n4 s3 ck s3m2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Ns3n5 s3m2 s3y vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table

* state buffers, each stage inverted once
Nq0p q0 s0 vdd vdd pmos_lvt nfin=2 l=21n ; one sampling flop, 2 fins
Nq0n q0 s0 vss vss nmos_lvt nfin=2 l=21n ; one sampling flop, 2 fins
Nq1p q1 s1 vdd vdd pmos_lvt nfin=2 l=21n ; one sampling flop, 2 fins
Nq1n q1 s1 vss vss nmos_lvt nfin=2 l=21n ; one sampling flop, 2 fins
Nq2p q2 s2 vdd vdd pmos_lvt nfin=2 l=21n ; one sampling flop, 2 fins
Nq2n q2 s2 vss vss nmos_lvt nfin=2 l=21n ; one sampling flop, 2 fins
Nq3p q3 s3 vdd vdd pmos_lvt nfin=2 l=21n ; sampling flop and stage 0
Nq3n q3 s3 vss vss nmos_lvt nfin=2 l=21n ; sampling flop and stage 0
Nc8p ck8 s3 vdd vdd pmos_lvt nfin=4 l=21n ; clock input of the counter logic
Nc8n ck8 s3 vss vss nmos_lvt nfin=4 l=21n ; clock input of the counter logic

Cck ck 0 {cwire}
Cck8 ck8 0 {cwire}
Cq0 q0 0 {cwire}
Cq1 q1 0 {cwire}
Cq2 q2 0 {cwire}
Cq3 q3 0 {cwire}
Cvdd vdd 0 {cwire}
Cvss vss 0 {cwire}
Cs0s s0s 0 {cwire}
Cs0x s0x 0 {cwire}
Cs0y s0y 0 {cwire}
Cs0m1 s0m1 0 {cwire}
Cs0 s0 0 {cwire}
Cs0m2 s0m2 0 {cwire}
Cs1s s1s 0 {cwire}
Cs1x s1x 0 {cwire}
Cs1u s1u 0 {cwire}
Cs1m1 s1m1 0 {cwire}
Cs1y s1y 0 {cwire}
Cs1m2 s1m2 0 {cwire}
Cs1 s1 0 {cwire}
Cs1m3 s1m3 0 {cwire}
Cs2s s2s 0 {cwire}
Cs2x s2x 0 {cwire}
Cs2y s2y 0 {cwire}
Cs2m1 s2m1 0 {cwire}
Cs2 s2 0 {cwire}
Cs2m2 s2m2 0 {cwire}
Cs3s s3s 0 {cwire}
Cs3x s3x 0 {cwire}
Cs3y s3y 0 {cwire}
Cs3m1 s3m1 0 {cwire}
Cs3 s3 0 {cwire}
Cs3m2 s3m2 0 {cwire}
.ends
