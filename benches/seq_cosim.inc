* botla_seq in the whole-chain benches: the SystemVerilog sequencer co-simulated by d_cosim (Icarus).
* Build first: make rtl (writes build/seq/botla_seq.vvp; signoff puts the project root for $ROOT).
* Inputs: the analog nodes clk rst_n start cmp (CMOS levels 0 / vdd), through adc_bridges at vdd/2.
* Outputs: the analog nodes det_en zero sel_ref sel_inj hold cmp_clk done pass, each driven by a kit
* sg13g2_buf_2 from vdd and 0, whose input is the dac_bridge of the co-simulated output.
* Needs in the deck: .param vdd (signoff sets it), a supply node vdd, and sg13g2_buf_2 (signoff adds
* the standard cells when a deck instantiates one).
* Every bridge delay is set here: the XSPICE defaults are 1 ns.
*   adc_bridge: 1 ps rise and fall delay, one threshold at vdd/2 (no unknown band)
*   d_cosim:    100 ps output delay, about a standard-cell flop's clock to output
*   dac_bridge: 50 ps output edges into the buffer input, 1 fF digital input load

.model seq_adc adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12
.model seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/botla_seq.vvp"] delay=100e-12
.model seq_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1e-15 t_rise=50e-12 t_fall=50e-12

aseq_in [clk rst_n start cmp] [seq_d_clk seq_d_rst_n seq_d_start seq_d_cmp] seq_adc
* port order of the Icarus top module botla_seq_cosim: inputs, then outputs, each in declaration order
aseq [seq_d_clk seq_d_rst_n seq_d_start seq_d_cmp]
+ [seq_d_det_en seq_d_zero seq_d_sel_ref seq_d_sel_inj seq_d_hold seq_d_cmp_clk seq_d_done seq_d_pass]
+ seq_vlog
aseq_out [seq_d_det_en seq_d_zero seq_d_sel_ref seq_d_sel_inj seq_d_hold seq_d_cmp_clk seq_d_done seq_d_pass]
+ [seq_a_det_en seq_a_zero seq_a_sel_ref seq_a_sel_inj seq_a_hold seq_a_cmp_clk seq_a_done seq_a_pass]
+ seq_dac

xseq_det_en  det_en  seq_a_det_en  vdd 0 sg13g2_buf_2
xseq_zero    zero    seq_a_zero    vdd 0 sg13g2_buf_2
xseq_sel_ref sel_ref seq_a_sel_ref vdd 0 sg13g2_buf_2
xseq_sel_inj sel_inj seq_a_sel_inj vdd 0 sg13g2_buf_2
xseq_hold    hold    seq_a_hold    vdd 0 sg13g2_buf_2
xseq_cmp_clk cmp_clk seq_a_cmp_clk vdd 0 sg13g2_buf_2
xseq_done    done    seq_a_done    vdd 0 sg13g2_buf_2
xseq_pass    pass    seq_a_pass    vdd 0 sg13g2_buf_2
