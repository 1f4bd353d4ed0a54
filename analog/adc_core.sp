.subckt adc_core vinp vinn vref clk track sample_top cmp_clk cmp_out dac_pa8 dac_pa7 dac_pa6 dac_pa5 dac_pa4 dac_pa3
+ dac_pa2 dac_pa1 dac_pa0 dac_pb8 dac_pb7 dac_pb6 dac_pb5 dac_pb4 dac_pb3 dac_pb2 dac_pb1 dac_pb0
+ dac_na8 dac_na7 dac_na6 dac_na5 dac_na4 dac_na3 dac_na2 dac_na1 dac_na0 dac_nb8 dac_nb7 dac_nb6
+ dac_nb5 dac_nb4 dac_nb3 dac_nb2 dac_nb1 dac_nb0 amp_en share res_rst int_clr bias_en bias_hold lost_clear
+ clock_lost vdd vss

* SAMPLERS
xsample_p vinp track bootp vdd vss sampler
xsample_n vinn track bootn vdd vss sampler

* DAC AND TOP PLATES
xdac vinp vinn bootp bootn track sample_top vref vtopp vtopn vcmt
+ dac_pa8 dac_pa7 dac_pa6 dac_pa5 dac_pa4 dac_pa3 dac_pa2 dac_pa1 dac_pa0 dac_pb8 dac_pb7 dac_pb6
+ dac_pb5 dac_pb4 dac_pb3 dac_pb2 dac_pb1 dac_pb0 dac_na8 dac_na7 dac_na6 dac_na5 dac_na4 dac_na3
+ dac_na2 dac_na1 dac_na0 dac_nb8 dac_nb7 dac_nb6 dac_nb5 dac_nb4 dac_nb3 dac_nb2 dac_nb1 dac_nb0
+ vdd vss dac

* COMPARATOR
* Crossed inputs: out is 1 when the input exceeds the DAC plus k times the integrator.
xcomparator vtopn vtopp vintn vintp cmp_clk cmp_out vdd vss comparator

* RESIDUE AMPLIFIER AND INTEGRATOR
xra vtopp vtopn resp resn vcmt clk amp_en res_rst bias_en bias_hold lost_clear clock_lost vdd vss ra_core
xintegrator resp resn vintp vintn vcmt share res_rst int_clr vdd vss integrator

* WIRE LOADS BETWEEN BLOCKS
xw_resp resp vss cparasitic c=4f
xw_resn resn vss cparasitic c=4f
xw_vcmt vcmt vss cparasitic c=20f
xw_clk clk vss cparasitic c=15f
xw_track track vss cparasitic c=15f
xw_sample_top sample_top vss cparasitic c=8f
xw_cmp_clk cmp_clk vss cparasitic c=8f
xw_cmp_out cmp_out vss cparasitic c=5f
xw_bootp bootp vss cparasitic c=8f
xw_bootn bootn vss cparasitic c=8f
xw_lost_clear lost_clear vss cparasitic c=5f
xw_clock_lost clock_lost vss cparasitic c=5f
.ends adc_core
