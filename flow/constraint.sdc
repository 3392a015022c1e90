# Clocks of the control logic (ps)
current_design puttick_logic

# Register port at the fastest bus clock the datasheet allows
set pclk_period 1000
# Reference
set ref_period 4000
# Prescaler output at the fastest ring the bands reach (8.652 GHz at ff,
# -40 C) divided by 8, rounded down
set ck8_period 920

create_clock -name pclk -period $pclk_period [get_ports pclk]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name ck8 -period $ck8_period [get_ports ck8]

# Every crossing goes through a synchroniser, a Gray count or a handshake
set_clock_groups -asynchronous -group pclk -group ref_clk -group ck8

# The reset is synchronised in each domain
set_false_path -from [get_ports rst_n]

# Inputs at a fifth of their clock
set_input_delay [expr 0.2 * $pclk_period] -clock pclk [get_ports {addr[*] wdata[*] we}]
set_input_delay [expr 0.2 * $ref_period] -clock ref_clk [get_ports inphase]
set_input_delay [expr 0.2 * $ck8_period] -clock ck8 [get_ports {q[*]}]

# Outputs at a fifth of their clock
set_output_delay [expr 0.2 * $pclk_period] -clock pclk [get_ports {rdata[*]}]
set_output_delay [expr 0.2 * $ref_period] -clock ref_clk \
  [get_ports {band[*] icp[*] psel[*] ptap[*] preset pfdrst rstb n[*] en lock loss_of_lock}]
set_output_delay [expr 0.2 * $ck8_period] -clock ck8 [get_ports {ref_dead pfdrst lock}] -add_delay

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
