.subckt adc_system vinp vinn vref clk rst_n code8 code7 code6 code5 code4 code3 code2 code1 code0 code_valid vdd vss

* ANALOG CORE
xcore vinp vinn vref clk track sample_top cmp_clk cmp_out dac_pa8 dac_pa7 dac_pa6 dac_pa5 dac_pa4 dac_pa3
+ dac_pa2 dac_pa1 dac_pa0 dac_pb8 dac_pb7 dac_pb6 dac_pb5 dac_pb4 dac_pb3 dac_pb2 dac_pb1 dac_pb0
+ dac_na8 dac_na7 dac_na6 dac_na5 dac_na4 dac_na3 dac_na2 dac_na1 dac_na0 dac_nb8 dac_nb7 dac_nb6
+ dac_nb5 dac_nb4 dac_nb3 dac_nb2 dac_nb1 dac_nb0 amp_en share res_rst int_clr bias_en bias_hold lost_clear
+ clock_lost vdd vss
+ adc_core

* LOGIC
* The RTL runs in Icarus behind bridges with the kit cells' clock-to-output delay and edges.
alogic_in [clk rst_n cmp_out clock_lost] [d_clk d_rst_n d_cmp_out d_clock_lost] logic_in
alogic [d_clk d_rst_n d_cmp_out d_clock_lost]
+ [d_track d_sample_top d_cmp_clk d_amp_en d_share d_res_rst d_int_clr d_bias_en d_bias_hold d_lost_clear d_dac_pa8
+ d_dac_pa7 d_dac_pa6 d_dac_pa5 d_dac_pa4 d_dac_pa3 d_dac_pa2 d_dac_pa1 d_dac_pa0 d_dac_pb8 d_dac_pb7
+ d_dac_pb6 d_dac_pb5 d_dac_pb4 d_dac_pb3 d_dac_pb2 d_dac_pb1 d_dac_pb0 d_dac_na8 d_dac_na7 d_dac_na6
+ d_dac_na5 d_dac_na4 d_dac_na3 d_dac_na2 d_dac_na1 d_dac_na0 d_dac_nb8 d_dac_nb7 d_dac_nb6 d_dac_nb5
+ d_dac_nb4 d_dac_nb3 d_dac_nb2 d_dac_nb1 d_dac_nb0 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_code_valid] nssar
* The outputs whose reset level is high arrive inverted and are inverted back here, so that the operating
* point holds the reset state. The top plates then sit at V_CMT with the DAC bottoms already in their reset
* state, and nothing is left to dump into V_CMT when reset comes.
alogic_out [d_track d_cmp_clk d_amp_en d_share d_bias_en d_bias_hold d_dac_pb8 d_dac_pb7 d_dac_pb6
+ d_dac_pb5 d_dac_pb4 d_dac_pb3 d_dac_pb2 d_dac_pb1 d_dac_pb0 d_dac_nb8 d_dac_nb7 d_dac_nb6 d_dac_nb5
+ d_dac_nb4 d_dac_nb3 d_dac_nb2 d_dac_nb1 d_dac_nb0 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3
+ d_code2 d_code1 d_code0 d_code_valid]
+ [track cmp_clk amp_en share bias_en bias_hold dac_pb8 dac_pb7 dac_pb6 dac_pb5 dac_pb4 dac_pb3 dac_pb2
+ dac_pb1 dac_pb0 dac_nb8 dac_nb7 dac_nb6 dac_nb5 dac_nb4 dac_nb3 dac_nb2 dac_nb1 dac_nb0 code8 code7
+ code6 code5 code4 code3 code2 code1 code0 code_valid] logic_out
alogic_out_inverted [d_sample_top d_res_rst d_int_clr d_lost_clear d_dac_pa8 d_dac_pa7 d_dac_pa6 d_dac_pa5
+ d_dac_pa4 d_dac_pa3 d_dac_pa2 d_dac_pa1 d_dac_pa0 d_dac_na8 d_dac_na7 d_dac_na6 d_dac_na5 d_dac_na4
+ d_dac_na3 d_dac_na2 d_dac_na1 d_dac_na0]
+ [sample_top res_rst int_clr lost_clear dac_pa8 dac_pa7 dac_pa6 dac_pa5 dac_pa4 dac_pa3 dac_pa2 dac_pa1
+ dac_pa0 dac_na8 dac_na7 dac_na6 dac_na5 dac_na4 dac_na3 dac_na2 dac_na1 dac_na0] logic_out_inverted
.ends adc_system

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model nssar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nssar_cosim.vvp"] delay=250p
* Unknown levels reach the blocks as their reset levels, so that the operating point sees one consistent
* state before the reset pulse defines every output.
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p)
.model logic_out_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} t_rise=80p t_fall=80p)
