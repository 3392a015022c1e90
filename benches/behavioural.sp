* Behavioural blocks for loop development
* Each subcircuit has the ports of its cell. Only the loop-development script
* and, where the simulator's speed requires it, the settle bench's fitted ring
* and dividers use them.

.param beh_f0=2.0e9 beh_step=1.07 beh_kvrel=4.0 beh_vmid=0.4375
.param beh_code_ip=2e-6 beh_code_ii=62.5e-9

* Logic levels
.model beh_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15e-12 t_fall=15e-12)
.model beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model beh_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model beh_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model beh_buf d_buffer(rise_delay=20e-12 fall_delay=20e-12)
.model beh_delay150 d_buffer(rise_delay=150e-12 fall_delay=150e-12)
.model beh_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12
+ ic=0)

.subckt bias_beh en ibp ibi ibr vcm vpre_lo vpre_tap vpre_hi ptap0 ptap1 ptap2 ptap3 vdd vss
Vcm vcm vss 0.45
Vlo vpre_lo vss 0.42
Btap vpre_tap vss V = 0.36 + 0.0075*(u(v(ptap0)-0.35) + 2*u(v(ptap1)-0.35) + 4*u(v(ptap2)-0.35) + 8*u(v(ptap3)-0.35))
Vhi vpre_hi vss 0.48
Rp ibp vss 1meg
Ri ibi vss 1meg
Rr ibr vss 1meg
.ends

.subckt pfd_beh ref fb rst up upb dn dnb hold inphase vdd vss
aref [ref fb rst vdd vss] [refd fbd rstd one zero] beh_adc
aup one refd zero clear upd upbd beh_dff
adn one fbd zero clear dnd dnbd beh_dff
aboth [upd dnd] both beh_and
adel both bothd beh_buf
aclr [bothd rstd] clear beh_or
ahold [upd dnd] holdd beh_nor
aout [upd upbd dnd dnbd holdd one] [up upb dn dnb hold inphase] beh_dac
.ends

.subckt cp_prop_beh up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vp vdd vss
Bp vdd vp I = beh_code_ip*(u(v(icp0)-0.35) + 2*u(v(icp1)-0.35) + 4*u(v(icp2)-0.35)
+ + 8*u(v(icp3)-0.35) + 16*u(v(icp4)-0.35))
+ * (0.5*(1+tanh((v(up)-0.35)/0.03)) - 0.5*(1+tanh((v(dn)-0.35)/0.03)))
.ends

.subckt cp_int_beh up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibi vx vdd vss
Bi vdd vx I = beh_code_ii*(u(v(icp0)-0.35) + 2*u(v(icp1)-0.35) + 4*u(v(icp2)-0.35)
+ + 8*u(v(icp3)-0.35) + 16*u(v(icp4)-0.35))
+ * (0.5*(1+tanh((v(up)-0.35)/0.03)) - 0.5*(1+tanh((v(dn)-0.35)/0.03)))
Rx vx vss 1g
.ends

.subckt lpf_beh vp vx vi vcm hold preset psel0 psel1 vpre_lo vpre_tap vpre_hi vdd vss
R1 vp vcm {1.5k*rscale}
Cp vp vss {4.4p*cscale}
Ci vi vss {3.4p*cscale}
Bclose close vss V = v(vdd) - v(hold)
S1 vx vi close vss beh_switch
Bsel sel vss V = v(psel1) > 0.35 ? v(vpre_hi) : (v(psel0) > 0.35 ? v(vpre_tap) : v(vpre_lo))
S2 sel vi preset vss beh_switch
.model beh_switch sw(vt=0.35 vh=0 ron=1k roff=1e12)
.ends

.subckt reg_beh vp vi en ibr vreg vdd vss
Bsum sum vss V = 0.5*(v(vp) + v(vi))
Rpole sum pole 1k
Cpole pole vss 1.6p
Ebuf vreg vss pole vss 1
.ends

* Ring as a phase integrator, ckp and ckn from the phase
.subckt ring_beh vreg band0 band1 band2 band3 ckp ckn vss
Bcode code vss V = u(v(band0)-0.35) + 2*u(v(band1)-0.35) + 4*u(v(band2)-0.35) + 8*u(v(band3)-0.35)
Bphase vss phase I = (time > 0 ? 1 : 0) * beh_f0 * pow(beh_step, v(code)) * (1 + beh_kvrel*(v(vreg) - beh_vmid)) * 1e-9
Cphase phase vss 1e-9
Rphase phase vss 1e15
Bp ckp vss V = 0.5*v(vreg)*(1 + tanh(8*sin(6.283185307*v(phase))))
Bn ckn vss V = 0.5*v(vreg)*(1 - tanh(8*sin(6.283185307*v(phase))))
.ends

.subckt r2c_beh ckp ckn ck vdd vss
Bck ck vss V = 0.35*(1 + tanh((v(ckp) - v(ckn))/0.02))
.ends

.subckt divn_beh ck n0 n1 n2 n3 n4 rstb fb vdd vss
ain [ck rstb] [ckd rstbd] beh_adc
agate [ckd rstbd] ckg beh_and
adiv ckg fbd beh_div
.model beh_div d_fdiv(div_factor=16 high_cycles=8 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [fbd] [fb] beh_dac
.ends

.subckt presc_beh ck ck8 q0 q1 q2 q3 vdd vss
ain [ck] [ckd] beh_adc
adiv ckd ck8d beh_div8
.model beh_div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [ck8d ck8d ck8d ck8d ck8d] [ck8 q0 q1 q2 q3] beh_dac
.ends

.subckt obuf_beh ck clk_out vdd vss
Bo clk_out vss V = v(ck)
.ends

* Ring, converter and divider fitted at one corner and band, in the phase
* domain. Nothing toggles at the ring's frequency, so the loop decks step at
* the reference's edges and the pumps' rather than at every ring edge. The
* deck that uses them defines the beh_fit_* parameters from the transistor
* blocks' own runs.
* ring_fit puts the ring's phase in cycles on ckp (frequency quadratic and
* supply current linear in vreg about beh_fit_v0), r2c_fit puts it on ck less
* the converter's delay, so that ck crosses an integer at each rising edge of
* the converter's output, and ckn and ck carry no clock.
.subckt ring_fit vreg band0 band1 band2 band3 ckp ckn vss
Bphase vss phase I = (time > 0 ? 1 : 0) * (beh_fit_f0 + beh_fit_f1*(v(vreg) - beh_fit_v0)
+ + beh_fit_f2*(v(vreg) - beh_fit_v0)*(v(vreg) - beh_fit_v0)) * 1e-9
Cphase phase vss 1e-9
Rphase phase vss 1e15
Bsupply vreg vss I = beh_fit_i0 + beh_fit_i1*(v(vreg) - beh_fit_v0)
Bp ckp vss V = v(phase)
Vn ckn vss 0
.ends

.subckt r2c_fit ckp ckn ck vdd vss
Bck ck vss V = v(ckp) - beh_fit_f0*beh_fit_ck_delay
.ends

* Divider: the first feedback edge follows the beh_fit_latency-th clock edge
* after rstb's release by beh_fit_div_delay, and every beh_fit_n-th edge after
* that one. The clock's phase is held at the release, so the count needs no
* digital state.
.model beh_hold_fit sw(vt={vdd/2} vh=0 ron=0.01 roff=1e15)
.subckt divn_fit ck n0 n1 n2 n3 n4 rstb fb vdd vss
Bopen open vss V = v(vdd) - v(rstb)
Shold ck held open vss beh_hold_fit
Chold held vss 1p
Bgate gate vss V = 0.5*(1 + tanh((v(rstb) - v(vdd)/2)/0.01))
Btheta theta vss V = v(gate) > 1e-6 ? (v(ck) - ceil(v(held)) - (beh_fit_latency - 1)
+ - beh_fit_f0*beh_fit_div_delay)/beh_fit_n : -10
Bfb fb vss V = v(vdd)*v(gate)*0.5*(1 + tanh(40*(v(theta) + 0.25)))
+ *0.5*(1 + tanh(100*sin(6.283185307*v(theta))))
.ends

* Stubs for the operating point that starts a loop deck. The analog blocks
* settle at DC while these hold the detector in reset and stand in for the
* ring's supply current; none of them is in any simulated loop.
.subckt pfd_stub ref fb rst up upb dn dnb hold inphase vdd vss
Vup up vss 0
Vupb upb vss {vdd}
Vdn dn vss 0
Vdnb dnb vss {vdd}
Vhold hold vss {vdd}
Vinphase inphase vss 0
.ends
.subckt ring_stub vreg band0 band1 band2 band3 ckp ckn vss
Rload vreg vss 150
Vckp ckp vss 0
Vckn ckn vss 0
.ends
.subckt r2c_stub ckp ckn ck vdd vss
Vck ck vss 0
.ends
.subckt divn_stub ck n0 n1 n2 n3 n4 rstb fb vdd vss
Vfb fb vss 0
.ends
.subckt presc_stub ck ck8 q0 q1 q2 q3 vdd vss
Vck8 ck8 vss 0
Vq0 q0 vss 0
Vq1 q1 vss 0
Vq2 q2 vss 0
Vq3 q3 vss 0
.ends
.subckt obuf_stub ck clk_out vdd vss
Vout clk_out vss 0
.ends
.subckt cp_prop_stub up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vp vdd vss
Rbias ibp vss 10k
.ends
.subckt cp_int_stub up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibi vx vdd vss
Rbias ibi vss 100k
.ends
.subckt divn_open ck n0 n1 n2 n3 n4 rstb fb vdd vss
Cfb fb vss 1f
.ends
