* Reference deck of the cost table

* Kit models at tt, written beside the deck by its runner
.include kit.sp
.temp 25

* Supply
Vdd vdd 0 0.7

* Ring of fifteen inverters, 1 fF on each node
Nn0 s1 s0 0 0 nmos_lvt nfin=4 l=20n
Np0 s1 s0 vdd vdd pmos_lvt nfin=4 l=20n
C0 s1 0 1f
Nn1 s2 s1 0 0 nmos_lvt nfin=4 l=20n
Np1 s2 s1 vdd vdd pmos_lvt nfin=4 l=20n
C1 s2 0 1f
Nn2 s3 s2 0 0 nmos_lvt nfin=4 l=20n
Np2 s3 s2 vdd vdd pmos_lvt nfin=4 l=20n
C2 s3 0 1f
Nn3 s4 s3 0 0 nmos_lvt nfin=4 l=20n
Np3 s4 s3 vdd vdd pmos_lvt nfin=4 l=20n
C3 s4 0 1f
Nn4 s5 s4 0 0 nmos_lvt nfin=4 l=20n
Np4 s5 s4 vdd vdd pmos_lvt nfin=4 l=20n
C4 s5 0 1f
Nn5 s6 s5 0 0 nmos_lvt nfin=4 l=20n
Np5 s6 s5 vdd vdd pmos_lvt nfin=4 l=20n
C5 s6 0 1f
Nn6 s7 s6 0 0 nmos_lvt nfin=4 l=20n
Np6 s7 s6 vdd vdd pmos_lvt nfin=4 l=20n
C6 s7 0 1f
Nn7 s8 s7 0 0 nmos_lvt nfin=4 l=20n
Np7 s8 s7 vdd vdd pmos_lvt nfin=4 l=20n
C7 s8 0 1f
Nn8 s9 s8 0 0 nmos_lvt nfin=4 l=20n
Np8 s9 s8 vdd vdd pmos_lvt nfin=4 l=20n
C8 s9 0 1f
Nn9 s10 s9 0 0 nmos_lvt nfin=4 l=20n
Np9 s10 s9 vdd vdd pmos_lvt nfin=4 l=20n
C9 s10 0 1f
Nn10 s11 s10 0 0 nmos_lvt nfin=4 l=20n
Np10 s11 s10 vdd vdd pmos_lvt nfin=4 l=20n
C10 s11 0 1f
Nn11 s12 s11 0 0 nmos_lvt nfin=4 l=20n
Np11 s12 s11 vdd vdd pmos_lvt nfin=4 l=20n
C11 s12 0 1f
Nn12 s13 s12 0 0 nmos_lvt nfin=4 l=20n
Np12 s13 s12 vdd vdd pmos_lvt nfin=4 l=20n
C12 s13 0 1f
Nn13 s14 s13 0 0 nmos_lvt nfin=4 l=20n
Np13 s14 s13 vdd vdd pmos_lvt nfin=4 l=20n
C13 s14 0 1f
Nn14 s0 s14 0 0 nmos_lvt nfin=4 l=20n
Np14 s0 s14 vdd vdd pmos_lvt nfin=4 l=20n
C14 s0 0 1f

* Start with one edge on its way: nodes alternate but for s14 and s0
.ic v(s0)=0 v(s1)=0.7 v(s2)=0 v(s3)=0.7 v(s4)=0 v(s5)=0.7 v(s6)=0 v(s7)=0.7 v(s8)=0 v(s9)=0.7 v(s10)=0 v(s11)=0.7 v(s12)=0 v(s13)=0.7 v(s14)=0

* The step is fixed at 1 ps, so that every host does the same work:
* 16,000 time points of three Newton iterations each.
.options method=trap
.control
tran 1e-12 16e-9 0 1e-12 uic
meas tran first when v(s0)=0.35 rise=3
meas tran last when v(s0)=0.35 rise=13
let period = (last - first) / 10
print period
rusage all
.endc
.end
