# ------------------------------------------------------------------
# kos_digital.sdc   timing constraints of kos_digital
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

set clk_period 28.409
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow sets this once the tree is built and sources the file again.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------

set quantizer [get_ports {Y1 T[*]}]
set buffered  [get_ports {BIAS_EN CLK_EN VALID D1 D2[*]}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {CLK PD}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $quantizer

# Each output drives one kit buffer of the macro (sg13g2_buf_2, 3 fF),
# INT_RST a buf_4 and an inv_4 (15 fF), each with 10 fF of wire.
set_load 0.013 $buffered
set_load 0.025 [get_ports INT_RST]

# ------------------------------------------------------------------
# Quantizer inputs
# ------------------------------------------------------------------

# Y1 and T come from the latches, which strobe after the falling CLK edge.
# The maximum of 5 ns allows 2 ns from that edge to the strobe (1.9 ns in
# the clockgen bench at slow) and 3 ns for the latch decision, the SR stage
# and the wire. The outputs cannot move before the strobe, hence the
# minimum of 0.5 ns.
set_input_delay -clock clk -clock_fall -max 5.0 $quantizer
set_input_delay -clock clk -clock_fall -min 0.5 $quantizer

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# D1, D2 and VALID are taken by the modem on the next rising edge, and
# the enables by the analog blocks within the cycle. 10 ns is left for the
# macro's buffers, the wiring and the receiving register.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# ------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------

# PD is asynchronous. Its release reaches only the synchroniser while the
# gated clock is stopped, so the reset pins keep a delay bound and no
# removal check.
set_input_delay 0.0 -clock clk [get_ports PD]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports PD] -to [all_registers -async_pins]
set_false_path -hold -from [get_ports PD]
