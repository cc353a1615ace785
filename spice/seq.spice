* macdor_seq in Icarus through d_cosim, with kit buffers on its outputs
.subckt seq PD CLK BIAS_EN IF_RST_N READY VDDD VSS

* INPUT BRIDGES
aseqin [%vd(CLK VSS) %vd(PD VSS)] [clk_d pd_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2}

* SEQUENCER
* The vvp path is rewritten from $ROOT per run; ngspice folds sim_args to lower case.
aseq [clk_d pd_d] [bias_en_d rst_n_d ready_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/macdor_seq.vvp"]

* OUTPUT BRIDGES
* XSPICE defaults to 1 ns edges; 100 ps is nearer a kit flop.
aseqout [bias_en_d rst_n_d ready_d] [bias_en_a rst_n_a ready_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xbuf_bias BIAS_EN bias_en_a VDDD VSS sg13g2_buf_2
xbuf_rstn IF_RST_N rst_n_a VDDD VSS sg13g2_buf_2
xbuf_ready READY ready_a VDDD VSS sg13g2_buf_2
.ends seq

