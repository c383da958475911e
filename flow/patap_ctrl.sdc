set clk_period 1666.7
# flow/patap_ctrl.sdc: the timing constraints of patap_ctrl, patap's control logic, for the OpenROAD flow
# (flow/config.mk) and for the timing of the routed block at each corner. Units are the ASAP7 Liberty's: ps and
# fF. The first line must stay a literal: the flow reads clk_period from it with sed as ABC's target period.
# clk_period is the divided clock at the highest input rate, 4.8 GHz / 8 = 600 MHz (1666.7 ps); at lower
# rates (down to 3.2 GHz / 8 = 400 MHz) clk_div is slower and every clk_div path has more room.
# Names are the block's ports and clocks only (the layout is timed flat, where no module pin is left).

current_design patap_ctrl

# ---- clocks --------------------------------------------------------------------------------------------------
# clk_div: the loop's clock, the divider's output (the input clock / 8) on port clk.
create_clock -name clk_div -period $clk_period [get_ports clk]
# reg_clk: the host's register clock, up to 250 MHz (4000 ps), any ratio to clk_div.
set reg_clk_period 4000.0
create_clock -name reg_clk -period $reg_clk_period [get_ports reg_clk]

# ---- on-chip variation ---------------------------------------------------------------------------------------
# 5 % on cells and nets, clock and data paths, early and late: ASAP7 has no derate file (no OCV tables), so
# the SDC carries it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- drivers and loads ---------------------------------------------------------------------------------------
# Every input, clocks too, is driven by a modest kit buffer: the register port by the host's logic, clk by the
# divider's output stage, smp by the samplers' outputs, rst_n by the macro's reset buffer. BUFx2 gives the
# input nets a real slew instead of an ideal edge.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
# reg_rdata goes to the host's logic: a few kit gate inputs and a short wire (4 fF, four BUFx2 inputs).
set_load 4.0 [get_ports {reg_rdata[*]}]
# The analog controls fan out across the macro: a band bit switches the capacitors of all eight delay stages,
# the pump code and enables reach the charge pump and the bias; 10 fF stands for those gates and the long wire.
set analog_out [get_ports {band[*] icp[*] cp_en lf_rst en}]
set_load 10.0 $analog_out

# ---- the register port (reg_clk) -----------------------------------------------------------------------------
# The host launches reg_addr, reg_wdata and reg_we on its reg_clk edge and samples reg_rdata on the next one:
# a quarter of the period is the host's own share on each side (its clock-to-output, its logic and the wires
# outside), and -min 0 lets the host change its outputs right at its edge, so that the hold check at the block's
# input flops holds against the block's own clock tree.
set reg_in [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay  -clock reg_clk -max [expr {0.25 * $reg_clk_period}] $reg_in
set_input_delay  -clock reg_clk -min 0.0 $reg_in
set_output_delay -clock reg_clk -max [expr {0.25 * $reg_clk_period}] [get_ports {reg_rdata[*]}]
set_output_delay -clock reg_clk -min 0.0 [get_ports {reg_rdata[*]}]

# ---- the analog controls (clk_div) ---------------------------------------------------------------------------
# band, icp, cp_en, lf_rst and en are flop outputs that the analog blocks take as levels: 20 % of the clk_div
# period is kept for their switches to settle within the same cycle; -min 0 keeps their hold check at the port.
set_output_delay -clock clk_div -max [expr {0.20 * $clk_period}] $analog_out
set_output_delay -clock clk_div -min 0.0 $analog_out

# ---- asynchronous inputs -------------------------------------------------------------------------------------
# smp[3:0]: the samplers' outputs, clocked by the reference (asynchronous to clk_div), into the two-flop
# synchroniser u_smp_sync. rst_n: the reset, asserted asynchronously at every flop at once (through the reset
# synchronisers' clear pins), released through two flops of each clock, whose own recovery and removal are timed
# within their clock. Neither is a synchronous input of clk_div: an input delay against clk_div would time a
# single-cycle path that does not exist. A max delay of one clk_div period bounds the wire and buffer delay from
# the port (-ignore_clock_latency: the data path alone), so that the four sampler bits reach their synchroniser
# within one cycle of each other and the reset's assertion reaches its synchronisers within one cycle; no hold
# check applies: an asynchronous input has no launching edge to hold against.
# async_in is a virtual clock that launches them at 0 ps: OpenSTA starts no path at an input without an
# arrival (it would list the synchronisers' inputs as unconstrained endpoints and leave them out of the slack
# and of timing repair). Its period and edges take part in no check: the max delay replaces the setup check
# and the hold check is false. (A flow's set_propagated_clock [all_clocks] warns that it cannot propagate it:
# a virtual clock has no tree.)
set async_ports [get_ports {smp[*] rst_n}]
create_clock -name async_in -period $clk_period
set_input_delay -clock async_in 0.0 $async_ports
set_max_delay -ignore_clock_latency -from $async_ports $clk_period
set_false_path -hold -from $async_ports

# ---- the crossings between reg_clk and clk_div ---------------------------------------------------------------
# Every path between the two clocks is one of patap_xfer's handshake crossings (checked on the routed block: the
# paths between them end only at these flops): the toggle req into u_regs.u_xfer.u_req_sync.sync_meta (clk_div)
# and ack into u_regs.u_xfer.u_ack_sync.sync_meta (reg_clk), the command word cmd_q into cmd_l and cmd_chg
# (reg_clk -> clk_div) and the snapshot snap_q into snap_h (clk_div -> reg_clk). The words are held stable by the
# handshake while the other side samples them, so they are not single-cycle paths; they are asynchronous
# paths with a bound: a max delay of one clk_div period (data path only, -ignore_clock_latency) keeps each
# bus's skew under the two synchroniser cycles that pass before it is sampled. No hold check: the launching
# and capturing edges have no fixed relation. Not set_clock_groups -asynchronous: that would drop the bound too.
set_max_delay -ignore_clock_latency -from [get_clocks reg_clk] -to [get_clocks clk_div] $clk_period
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks reg_clk] $clk_period
set_false_path -hold -from [get_clocks reg_clk] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks reg_clk]
