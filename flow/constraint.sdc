# ----------------------------------------------------------------------------
# constraint.sdc: sequencer clock, ports and exceptions
# ----------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

# ---- Clock ----
set period 25.0
create_clock -name clk -period $period [get_ports clk]

# ---- On-chip variation ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- Port drive and load ----
set async_inputs [get_ports {en rst_n band code[*]}]
set outputs      [get_ports {bias_en core_en ready}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk en rst_n band code[*]}]
set_load 0.010 $outputs

# ---- Outputs ----
# The analog receivers have no clock. Each enable must settle within 2.5 ns (a tenth of the
# period) of its register's edge, so the settling counts hold to within that.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$period - 2.5}] $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ---- Asynchronous inputs ----
# en and rst_n clear every flop at once (rel_q1 and rel_q2 directly, the rest through rel_q2)
# and only their release is synchronised. band and code enter two-flop synchronisers. The six
# pins get a 2.5 ns bound in place of a clocked budget, so the three-edge latency stays true,
# and no hold check. The release rel_q2 -> the other flops' clears stays a timed recovery and
# removal path.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency 2.5 -from $async_inputs
set_false_path -hold -from $async_inputs
