* Ring to CMOS converter
.subckt r2c ckp ckn ck vdd vss

* Coupling and bias
* Each input inverter is biased at its own trip point through a large resistor, so the
* slicing level follows the mean of the ring output rather than a fixed threshold.
Ccouple_p ckp gate_p {20f*cscale}
Ccouple_n ckn gate_n {20f*cscale}
Rbias_p out_p gate_p {100k*rscale}
Rbias_n out_n gate_n {100k*rscale}

* Input inverters
Nckp_n out_p gate_p vss vss nmos_lvt nfin=2 l=21n ; 2 fins keep 0.75 fF on the ring output
Nckp_p out_p gate_p vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins keep 0.75 fF on the ring output
Nckn_n out_n gate_n vss vss nmos_lvt nfin=2 l=21n ; as the ckp side
Nckn_p out_n gate_n vdd vdd pmos_lvt nfin=2 l=21n ; as the ckp side

* Cross-coupled pair
Ncross_p_n out_n out_p vss vss nmos_rvt nfin=1 l=42n ; 28 uA against 86 uA of the input stage
Ncross_p_p out_n out_p vdd vdd pmos_rvt nfin=1 l=42n ; 20 uA against 76 uA of the input stage
Ncross_n_n out_p out_n vss vss nmos_rvt nfin=1 l=42n ; 28 uA against 86 uA of the input stage
Ncross_n_p out_p out_n vdd vdd pmos_rvt nfin=1 l=42n ; 20 uA against 76 uA of the input stage

* Output and its dummy
Nout_n ck out_p vss vss nmos_lvt nfin=4 l=21n ; 3 fF of clock inputs in about 8 ps, 5 fF table
Nout_p ck out_p vdd vdd pmos_lvt nfin=4 l=21n ; 3 fF of clock inputs in about 8 ps, 5 fF table
Ndummy_n dummy out_n vss vss nmos_lvt nfin=4 l=21n ; equal load on both sides
Ndummy_p dummy out_n vdd vdd pmos_lvt nfin=4 l=21n ; equal load on both sides

* Wiring
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_vdd vdd 0 {cwire}
Cw_vss vss 0 {cwire}
Cw_gate_p gate_p 0 {cwire}
Cw_gate_n gate_n 0 {cwire}
Cw_out_p out_p 0 {cwire}
Cw_out_n out_n 0 {cwire}
Cw_dummy dummy 0 {cwire}

* Dummy load
* The dummy output carries the clock's load too. With cwire alone it is so
* stiff a node that ngspice's Newton iteration stalls at 4 ps steps.
Cdummy dummy 0 {3f*cscale}
.ends
