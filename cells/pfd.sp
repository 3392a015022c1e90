* Glitch-latch phase detector
.subckt pfd ref fb rst up upb dn dnb hold inphase vdd vss

* Set pulse on the reference edge
Nup_delay1_n up_delay1 ref vss vss nmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Nup_delay1_p up_delay1 ref vdd vdd pmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Nup_delay2_n up_delay2 up_delay1 vss vss nmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Nup_delay2_p up_delay2 up_delay1 vdd vdd pmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Nup_nor1 up_late up_delay2 vss vss nmos_lvt nfin=1 l=21n ; one latch gate of load
Nup_nor2 up_late rst vss vss nmos_lvt nfin=1 l=21n ; one latch gate of load
Nup_nor3 up_nor rst vdd vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos
Nup_nor4 up_late up_delay2 up_nor vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos

* UP latch
Nup_latch1 up_latch_b ref up_stack1 vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_latch2 up_stack1 up_late vss vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_latch3 up_latch_b up_q up_stack2 vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_latch4 up_stack2 reset_b vss vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_latch5 up_stack3 ref vdd vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_latch6 up_stack3 up_late vdd vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_latch7 up_latch_b up_q up_stack3 vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_latch8 up_latch_b reset_b up_stack3 vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Nup_q_n up_q up_latch_b vss vss nmos_lvt nfin=2 l=21n ; 1.2 fF of fan-out at 0.06 fF a fin
Nup_q_p up_q up_latch_b vdd vdd pmos_lvt nfin=2 l=21n ; 1.2 fF of fan-out at 0.06 fF a fin

* UP outputs
Nup_buffer_n up_buffer up_q vss vss nmos_lvt nfin=2 l=21n ; FO2.5 into the output stage
Nup_buffer_p up_buffer up_q vdd vdd pmos_lvt nfin=2 l=21n ; FO2.5 into the output stage
Nup_out_n up up_buffer vss vss nmos_lvt nfin=5 l=21n ; 4 fF of pump gates in about 9 ps, 5 fF table
Nup_out_p up up_buffer vdd vdd pmos_lvt nfin=5 l=21n ; 4 fF of pump gates in about 9 ps, 5 fF table
Nup_pass_n up_pass vdd up_q vss nmos_lvt nfin=1 l=21n ; pass gate, matches the buffer stage within 2 ps
Nup_pass_p up_pass vss up_q vdd pmos_lvt nfin=1 l=21n ; pass gate, matches the buffer stage within 2 ps
Nup_outb_n upb up_pass vss vss nmos_lvt nfin=5 l=21n ; as the true output
Nup_outb_p upb up_pass vdd vdd pmos_lvt nfin=5 l=21n ; as the true output

* Set pulse on the feedback edge
Ndn_delay1_n dn_delay1 fb vss vss nmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Ndn_delay1_p dn_delay1 fb vdd vdd pmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Ndn_delay2_n dn_delay2 dn_delay1 vss vss nmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Ndn_delay2_p dn_delay2 dn_delay1 vdd vdd pmos_rvt nfin=1 l=42n ; rvt at 42n, two stages give a 28 ps set pulse
Ndn_nor1 dn_late dn_delay2 vss vss nmos_lvt nfin=1 l=21n ; one latch gate of load
Ndn_nor2 dn_late rst vss vss nmos_lvt nfin=1 l=21n ; one latch gate of load
Ndn_nor3 dn_nor rst vdd vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos
Ndn_nor4 dn_late dn_delay2 dn_nor vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos

* DN latch
Ndn_latch1 dn_latch_b fb dn_stack1 vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_latch2 dn_stack1 dn_late vss vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_latch3 dn_latch_b dn_q dn_stack2 vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_latch4 dn_stack2 reset_b vss vss nmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_latch5 dn_stack3 fb vdd vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_latch6 dn_stack3 dn_late vdd vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_latch7 dn_latch_b dn_q dn_stack3 vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_latch8 dn_latch_b reset_b dn_stack3 vdd pmos_lvt nfin=2 l=21n ; stack of two at 2 fins, as strong as a 1-fin inverter
Ndn_q_n dn_q dn_latch_b vss vss nmos_lvt nfin=2 l=21n ; 1.2 fF of fan-out at 0.06 fF a fin
Ndn_q_p dn_q dn_latch_b vdd vdd pmos_lvt nfin=2 l=21n ; 1.2 fF of fan-out at 0.06 fF a fin

* DN outputs
Ndn_buffer_n dn_buffer dn_q vss vss nmos_lvt nfin=2 l=21n ; FO2.5 into the output stage
Ndn_buffer_p dn_buffer dn_q vdd vdd pmos_lvt nfin=2 l=21n ; FO2.5 into the output stage
Ndn_out_n dn dn_buffer vss vss nmos_lvt nfin=5 l=21n ; 4 fF of pump gates in about 9 ps, 5 fF table
Ndn_out_p dn dn_buffer vdd vdd pmos_lvt nfin=5 l=21n ; 4 fF of pump gates in about 9 ps, 5 fF table
Ndn_pass_n dn_pass vdd dn_q vss nmos_lvt nfin=1 l=21n ; pass gate, matches the buffer stage within 2 ps
Ndn_pass_p dn_pass vss dn_q vdd pmos_lvt nfin=1 l=21n ; pass gate, matches the buffer stage within 2 ps
Ndn_outb_n dnb dn_pass vss vss nmos_lvt nfin=5 l=21n ; as the true output
Ndn_outb_p dnb dn_pass vdd vdd pmos_lvt nfin=5 l=21n ; as the true output

* Reset on both latches or rst
Nreset_1 reset_early up_q reset_stack_n vss nmos_lvt nfin=1 l=21n ; two gates of load
Nreset_2 reset_stack_n dn_q vss vss nmos_lvt nfin=1 l=21n ; two gates of load
Nreset_3 reset_early rst vss vss nmos_lvt nfin=1 l=21n ; two gates of load
Nreset_4 reset_stack_p up_q vdd vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos
Nreset_5 reset_stack_p dn_q vdd vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos
Nreset_6 reset_early rst reset_stack_p vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos
Nreset_delay_n reset_late reset_early vss vss nmos_rvt nfin=1 l=21n ; rvt, stretches the reset to 55 ps at tt
Nreset_delay_p reset_late reset_early vdd vdd pmos_rvt nfin=1 l=21n ; rvt, stretches the reset to 55 ps at tt
Nreset_drive_n reset_b reset_late vss vss nmos_lvt nfin=2 l=21n ; drives both latches
Nreset_drive_p reset_b reset_late vdd vdd pmos_lvt nfin=2 l=21n ; drives both latches

* Hold while neither pump is on
Nhold_n1 hold up_q vss vss nmos_lvt nfin=3 l=21n ; falls 8 ps ahead of up or dn
Nhold_n2 hold dn_q vss vss nmos_lvt nfin=3 l=21n ; falls 8 ps ahead of up or dn
Nhold_n3 hold up vss vss nmos_lvt nfin=3 l=21n ; falls 8 ps ahead of up or dn
Nhold_n4 hold dn vss vss nmos_lvt nfin=3 l=21n ; falls 8 ps ahead of up or dn
Nhold_p1 hold_stack1 up_q vdd vdd pmos_lvt nfin=6 l=21n ; stack of four, rises 13 ps after up and dn
Nhold_p2 hold_stack2 dn_q hold_stack1 vdd pmos_lvt nfin=6 l=21n ; stack of four, rises 13 ps after up and dn
Nhold_p3 hold_stack3 up hold_stack2 vdd pmos_lvt nfin=6 l=21n ; stack of four, rises 13 ps after up and dn
Nhold_p4 hold dn hold_stack3 vdd pmos_lvt nfin=6 l=21n ; stack of four, rises 13 ps after up and dn

* Delay the reference edge
* A MOS gate is the delay capacitor. Its capacitance rises at ff where the drive current does,
* so the delay moves far less over the corners than with a capacitor scaled by cscale.
Nsample_ref_delay_n sample_ref_slow ref vss vss nmos_rvt nfin=1 l=42n ; 27.6 uA a fin at tt into the gate capacitor
Nsample_ref_delay_p sample_ref_slow ref vdd vdd pmos_rvt nfin=1 l=42n ; 20.4 uA a fin at tt, times only the falling edge
Nsample_ref_cap vss sample_ref_slow vss vss nmos_lvt nfin=130 l=42n ; gate capacitor, 210 ps at tt
Nsample_ref_square_n sample_ref_clock sample_ref_slow vss vss nmos_lvt nfin=1 l=21n ; squares the slow ramp
Nsample_ref_square_p sample_ref_clock sample_ref_slow vdd vdd pmos_lvt nfin=1 l=21n ; squares the slow ramp

* Sample hold after the reference edge
* The output node of each sampler floats while its clock is low, 2 ns at 250 MHz.
* If the reference stops, inphase is held only by that node and must not be trusted.
Nsample_ref_1 sample_ref_stack1 hold vdd vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_2 sample_ref_stage1 sample_ref_clock sample_ref_stack1 vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_3 sample_ref_stage1 hold vss vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_4 sample_ref_stage2 sample_ref_clock vdd vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_5 sample_ref_stage2 sample_ref_stage1 sample_ref_stack2 vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_6 sample_ref_stack2 sample_ref_clock vss vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_7 sample_ref_on sample_ref_stage2 vdd vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_8 sample_ref_on sample_ref_clock sample_ref_stack3 vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_ref_9 sample_ref_stack3 sample_ref_stage2 vss vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level

* Delay the feedback edge
Nsample_fb_delay_n sample_fb_slow fb vss vss nmos_rvt nfin=1 l=42n ; 27.6 uA a fin at tt into the gate capacitor
Nsample_fb_delay_p sample_fb_slow fb vdd vdd pmos_rvt nfin=1 l=42n ; 20.4 uA a fin at tt, times only the falling edge
Nsample_fb_cap vss sample_fb_slow vss vss nmos_lvt nfin=130 l=42n ; gate capacitor, 210 ps at tt
Nsample_fb_square_n sample_fb_clock sample_fb_slow vss vss nmos_lvt nfin=1 l=21n ; squares the slow ramp
Nsample_fb_square_p sample_fb_clock sample_fb_slow vdd vdd pmos_lvt nfin=1 l=21n ; squares the slow ramp

* Sample hold after the feedback edge
Nsample_fb_1 sample_fb_stack1 hold vdd vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_2 sample_fb_stage1 sample_fb_clock sample_fb_stack1 vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_3 sample_fb_stage1 hold vss vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_4 sample_fb_stage2 sample_fb_clock vdd vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_5 sample_fb_stage2 sample_fb_stage1 sample_fb_stack2 vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_6 sample_fb_stack2 sample_fb_clock vss vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_7 sample_fb_on sample_fb_stage2 vdd vdd pmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_8 sample_fb_on sample_fb_clock sample_fb_stack3 vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level
Nsample_fb_9 sample_fb_stack3 sample_fb_stage2 vss vss nmos_lvt nfin=1 l=21n ; minimum size, samples a static level

* Both samples found the pumps off
Ninphase_n1 inphase sample_ref_on vss vss nmos_lvt nfin=1 l=21n ; one logic input of load
Ninphase_n2 inphase sample_fb_on vss vss nmos_lvt nfin=1 l=21n ; one logic input of load
Ninphase_p1 inphase_stack sample_ref_on vdd vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos
Ninphase_p2 inphase sample_fb_on inphase_stack vdd pmos_lvt nfin=2 l=21n ; stack of two, twice the nmos

* Wiring
Cw_ref ref 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_rst rst 0 {cwire}
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_inphase inphase 0 {cwire}
Cw_vdd vdd 0 {cwire}
Cw_vss vss 0 {cwire}
Cw_dn_buffer dn_buffer 0 {cwire}
Cw_dn_delay1 dn_delay1 0 {cwire}
Cw_dn_delay2 dn_delay2 0 {cwire}
Cw_dn_latch_b dn_latch_b 0 {cwire}
Cw_dn_late dn_late 0 {cwire}
Cw_dn_nor dn_nor 0 {cwire}
Cw_dn_pass dn_pass 0 {cwire}
Cw_dn_q dn_q 0 {cwire}
Cw_dn_stack1 dn_stack1 0 {cwire}
Cw_dn_stack2 dn_stack2 0 {cwire}
Cw_dn_stack3 dn_stack3 0 {cwire}
Cw_hold_stack1 hold_stack1 0 {cwire}
Cw_hold_stack2 hold_stack2 0 {cwire}
Cw_hold_stack3 hold_stack3 0 {cwire}
Cw_inphase_stack inphase_stack 0 {cwire}
Cw_reset_b reset_b 0 {cwire}
Cw_reset_early reset_early 0 {cwire}
Cw_reset_late reset_late 0 {cwire}
Cw_reset_stack_n reset_stack_n 0 {cwire}
Cw_reset_stack_p reset_stack_p 0 {cwire}
Cw_sample_fb_clock sample_fb_clock 0 {cwire}
Cw_sample_fb_on sample_fb_on 0 {cwire}
Cw_sample_fb_slow sample_fb_slow 0 {cwire}
Cw_sample_fb_stack1 sample_fb_stack1 0 {cwire}
Cw_sample_fb_stack2 sample_fb_stack2 0 {cwire}
Cw_sample_fb_stack3 sample_fb_stack3 0 {cwire}
Cw_sample_fb_stage1 sample_fb_stage1 0 {cwire}
Cw_sample_fb_stage2 sample_fb_stage2 0 {cwire}
Cw_sample_ref_clock sample_ref_clock 0 {cwire}
Cw_sample_ref_on sample_ref_on 0 {cwire}
Cw_sample_ref_slow sample_ref_slow 0 {cwire}
Cw_sample_ref_stack1 sample_ref_stack1 0 {cwire}
Cw_sample_ref_stack2 sample_ref_stack2 0 {cwire}
Cw_sample_ref_stack3 sample_ref_stack3 0 {cwire}
Cw_sample_ref_stage1 sample_ref_stage1 0 {cwire}
Cw_sample_ref_stage2 sample_ref_stage2 0 {cwire}
Cw_up_buffer up_buffer 0 {cwire}
Cw_up_delay1 up_delay1 0 {cwire}
Cw_up_delay2 up_delay2 0 {cwire}
Cw_up_latch_b up_latch_b 0 {cwire}
Cw_up_late up_late 0 {cwire}
Cw_up_nor up_nor 0 {cwire}
Cw_up_pass up_pass 0 {cwire}
Cw_up_q up_q 0 {cwire}
Cw_up_stack1 up_stack1 0 {cwire}
Cw_up_stack2 up_stack2 0 {cwire}
Cw_up_stack3 up_stack3 0 {cwire}
.ends
