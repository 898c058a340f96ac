* ============================================================================
* seq.spice: the sequencer RTL behind kit standard cells
* ============================================================================

* Keep vss at node 0, because the bridges refer to it.
.subckt cuprix_seq_tx dvdd vss clk en rst_n band code2 code1 code0 bias_en core_en ready

* ---- Input receivers: minimum kit buffers, 2.3 fF of gate per pin (about what a flop's
* ---- D or clock pin presents); their rail-to-rail outputs feed the adc_bridge.
xiclk   clk_r   clk   dvdd vss sg13g2_buf_1
xien    en_r    en    dvdd vss sg13g2_buf_1
xirst   rst_n_r rst_n dvdd vss sg13g2_buf_1
xiband  band_r  band  dvdd vss sg13g2_buf_1
xicode2 code2_r code2 dvdd vss sg13g2_buf_1
xicode1 code1_r code1 dvdd vss sg13g2_buf_1
xicode0 code0_r code0 dvdd vss sg13g2_buf_1

aadc [clk_r en_r rst_n_r band_r code2_r code1_r code0_r]
+    [d_clk d_en d_rst_n d_band d_code2 d_code1 d_code0] seq_adc

* ---- The RTL: inputs, then outputs, in the module's port order ----
artl [d_clk d_en d_rst_n d_band d_code2 d_code1 d_code0]
+    [d_bias_en d_core_en d_ready] seq_rtl

adac [d_bias_en d_core_en d_ready] [bias_en_i core_en_i ready_i] seq_dac

* ---- Output drivers: buf_2 for the analog blocks' receivers and the wire to them ----
xobias  bias_en bias_en_i dvdd vss sg13g2_buf_2
xocore  core_en core_en_i dvdd vss sg13g2_buf_2
xoready ready   ready_i   dvdd vss sg13g2_buf_2

* adc_bridge: one threshold at dvdd/2 (in_low = in_high). Between distinct in_low and
* in_high the bridge outputs X, and a clock passing 0 -> X -> 1 clocks Verilog flops
* twice. The receivers swing rail to rail in tens of ps, so one threshold is crossed
* cleanly. Delays 10 ps instead of XSPICE's 1 ns default: the buffer in front already
* carries the real input delay and the RTL has none, so 1 ns would be time no gate has.
.model seq_adc adc_bridge in_low={dvdd/2} in_high={dvdd/2}
+ rise_delay=10p fall_delay=10p

* d_cosim: output delay about one kit flop's clock-to-Q (sg13g2_dfrbpq_1, the flop the
* RTL maps to: 0.16-0.22 ns typical), which the zero-delay RTL lacks; XSPICE's default
* is 1 ns. The asynchronous en/rst_n -> outputs path gets the same single delay, though
* in gates it is two reset-to-Q in series (about 0.5 ns typical): see the RTL. It is not a
* whole number of picoseconds on purpose: Icarus reports output times on its 1 ps grid,
* and a whole-ps delay puts the dac_bridge's breakpoints on the grid of a bench's fixed
* maximum step (1, 2, 5, 10 ps), where accumulated rounding leaves a step of ~1e-21 s
* and ngspice stops with "Timestep too small" (seen with 100 ps).
* sim_args: the compiled .vvp by absolute path ($ROOT: the project root). Keep the project
* root free of capitals, because ngspice lowercases sim_args. Use one instance a deck,
* because ivlng runs one Icarus simulation a process.
.model seq_rtl d_cosim simulation="ivlng" delay=190.37p
+ sim_args=["$ROOT/build/rtl/cuprix_seq.vvp"]

* dac_bridge: out_high={dvdd} is a .param expression that ngspice-45 evaluates in the
* .model card (checked at dvdd 1.08 and 1.2 V: the node swings to dvdd), so the output
* stage's input swings to the logic supply. An unknown output drives dvdd/2, where the
* buf_2 draws crossover current: an X shows in a bench instead of hiding as a 0. Edges
* of 50 ps (a kit flop's output edge) instead of 1 ns; input_load 1 fF (the digital side's
* load, only used by XSPICE delay models) instead of the 1 pF default.
.model seq_dac dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2}
+ input_load=1f t_rise=50p t_fall=50p

.ends cuprix_seq_tx
