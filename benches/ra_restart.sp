ra_restart: residue amplifier after a clock-loss restart, against the same lane before its stop

.param tslot=62.5n tconv=1u tr=100p rs=300 base=0.5 vres=7.8m
.param first=72.5n
* Stops and resumes fall in the low half of a clock period, so the gated clock keeps whole pulses.
* Lane a stops in slot 9 of the refresh conversion after reset for 5 us. Lane b stops in slot 15
* of its third conversion for 50 us, and its first three conversions are the undisturbed run.
.param stop_a={first+9*tslot+45n} resume_a={stop_a+5u} end_a={resume_a+3.5u}
.param stop_b={first+2*tconv+15*tslot+45n} resume_b={stop_b+50u} end_b={resume_b+3.5u}

* SUPPLIES
Vdd vdd 0 {vdd}

* CLOCK AND RESET
* As in the whole-converter decks, the clock is low at the operating point and reset is pulsed at 1 ns.
* The clock runs in two bursts, one up to the end of lane a and one from the resume of lane b, because
* its edges would otherwise keep the time step short through the 44 us in which both lanes are halted.
.param td_late={10n+floor((resume_b-10n)/tslot)*tslot}
Vclk_early clk_early 0 PULSE(0 {vdd} 10n 100p 100p 31.15n {tslot} {floor((end_a-10n)/tslot)+2})
Vclk_late clk_free clk_early PULSE(0 {vdd} {td_late} 100p 100p 31.15n {tslot} {floor((end_b-td_late)/tslot)+2})
Vrst rst_src 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 60n 0 60.1n {vdd})
Rrst rst_src rst_n 50
Vcmp cmp_out 0 0

* LANE
.subckt restart_lane clk_free clk track sample_top amp_en share res_rst int_clr bias_en bias_hold lost_clear
+ sign clock_lost vdd vss halt_at=1 resume_at=1 finish_at=1

* clock, halted from halt_at to resume_at and after finish_at
Bclk gate vss V = (time < {halt_at} || (time > {resume_at} && time < {finish_at})) ? v(clk_free) : 0
Rclk gate clk {rs}

* V_CMT
Vcm vcmsrc vss {0.6*vref}
Rcm vcmsrc vcmt 100
Xcmdec vcmt vss cap_cmim w=81.6u l=81.6u

* top plates
* The bottoms sit at base while the logic tracks, so the top plates are reset to V_CMT, and carry
* a residue of vres from the end of track, its sign turned after every share.
Bbp botpd vss V = {base} + 0.5*{vres}*(2*v(sign)/{vdd}-1)*(1-v(track)/{vdd})
Bbn botnd vss V = {base} - 0.5*{vres}*(2*v(sign)/{vdd}-1)*(1-v(track)/{vdd})
Rbp botpd botp 1k
Rbn botnd botn 1k
Xtopp inp botp cap_cmim w=25.8u l=25.8u
Xtopn inn botn cap_cmim w=25.8u l=25.8u
Xwtp inp vss cparasitic c=20f
Xwtn inn vss cparasitic c=20f
Xstin stb sample_top vss vss sg13_lv_nmos w=0.5u l=0.13u
Xstip stb sample_top vdd vdd sg13_lv_pmos w=1u l=0.13u
Xstpn inp sample_top vcmt vss sg13_lv_nmos w=0.5u l=0.13u
Xstpp inp stb vcmt vdd sg13_lv_pmos w=4u l=0.13u
Xstnn inn sample_top vcmt vss sg13_lv_nmos w=0.5u l=0.13u
Xstnp inn stb vcmt vdd sg13_lv_pmos w=4u l=0.13u

* device and load
Xdut inp inn resp resn vcmt clk amp_en res_rst bias_en bias_hold lost_clear clock_lost vdd vss ra_core
Xint resp resn intp intn vcmt share res_rst int_clr vdd vss integrator
Xwrp resp vss cparasitic c=4f    ; adc_core's xw_resp
Xwrn resn vss cparasitic c=4f    ; adc_core's xw_resn
.ends restart_lane

Xa clk_free clk_a track_a sample_top_a amp_en_a share_a res_rst_a int_clr_a bias_en_a bias_hold_a lost_clear_a
+ sign_a clock_lost_a vdd 0 restart_lane halt_at={stop_a} resume_at={resume_a} finish_at={end_a}
Xb clk_free clk_b track_b sample_top_b amp_en_b share_b res_rst_b int_clr_b bias_en_b bias_hold_b lost_clear_b
+ sign_b clock_lost_b vdd 0 restart_lane halt_at={stop_b} resume_at={resume_b} finish_at={end_b}

* LOGIC
* Both lanes' controllers run in one Icarus process behind the bridges of the whole-converter decks.
alogic_in [clk_a rst_n cmp_out clock_lost_a clk_b rst_n cmp_out clock_lost_b]
+ [d_clk_a d_rst_n_a d_cmp_a d_lost_a d_clk_b d_rst_n_b d_cmp_b d_lost_b] logic_in
alogic [d_clk_a d_rst_n_a d_cmp_a d_lost_a d_clk_b d_rst_n_b d_cmp_b d_lost_b]
+ [d_track_a d_sample_top_a d_amp_en_a d_share_a d_res_rst_a d_int_clr_a d_bias_en_a d_bias_hold_a d_lost_clear_a
+ d_code_valid_a d_track_b d_sample_top_b d_amp_en_b d_share_b d_res_rst_b d_int_clr_b d_bias_en_b d_bias_hold_b
+ d_lost_clear_b d_code_valid_b] nssar
alogic_out [d_track_a d_amp_en_a d_share_a d_bias_en_a d_bias_hold_a d_code_valid_a d_track_b d_amp_en_b
+ d_share_b d_bias_en_b d_bias_hold_b d_code_valid_b d_sign_a d_sign_b]
+ [track_a amp_en_a share_a bias_en_a bias_hold_a code_valid_a track_b amp_en_b share_b bias_en_b bias_hold_b
+ code_valid_b sign_a sign_b] logic_out
alogic_out_inverted [d_sample_top_a d_res_rst_a d_int_clr_a d_lost_clear_a d_sample_top_b d_res_rst_b d_int_clr_b
+ d_lost_clear_b]
+ [sample_top_a res_rst_a int_clr_a lost_clear_a sample_top_b res_rst_b int_clr_b lost_clear_b] logic_out_inverted

* residue sign, turned by each share
aone one pullup
asign_a one d_share_a NULL NULL d_sign_a d_sign_a_b sign_flop
asign_b one d_share_b NULL NULL d_sign_b d_sign_b_b sign_flop

.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model nssar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nssar_restart.vvp"] delay=250p
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=80p t_fall=80p)
.model logic_out_inverted dac_bridge(out_low={vdd} out_high=0 out_undef={vdd} t_rise=80p t_fall=80p)
.model pullup d_pullup(load=1f)
.model sign_flop d_tff(clk_delay=250p set_delay=250p reset_delay=250p ic=0 rise_delay=1p fall_delay=1p)

.control
* ngspice cuts trtol from 7 to 1 once XSPICE devices are present, which takes about half again as many time points.
set xtrtol=7
save v(xa.inp) v(xa.inn) v(xa.resp) v(xa.resn) v(xa.xdut.vb) v(amp_en_a) v(bias_en_a) v(code_valid_a) v(clock_lost_a)
save v(xb.inp) v(xb.inn) v(xb.resp) v(xb.resn) v(xb.xdut.vb) v(amp_en_b) v(bias_en_b) v(code_valid_b) v(clock_lost_b)
tran 1n 56.6u 0 10n

* Stop times and the slot length for benches/ra_restart_post.py
let ts = 62.5n
let first = 72.5n
let stop_a = first + 9*ts + 45n
let stop_b = first + 2u + 15*ts + 45n
echo "slot $&ts" > times.txt
echo "stop_a $&stop_a" >> times.txt
echo "stop_b $&stop_b" >> times.txt

* The event-driven logic can repeat a time point, so the waves go out on a 1 ns grid.
linearize v(xa.inp) v(xa.inn) v(xa.resp) v(xa.resn) v(xa.xdut.vb) v(amp_en_a) v(bias_en_a) v(code_valid_a) v(clock_lost_a) v(xb.inp) v(xb.inn) v(xb.resp) v(xb.resn) v(xb.xdut.vb) v(amp_en_b) v(bias_en_b) v(code_valid_b) v(clock_lost_b)
set wr_singlescale
set wr_vecnames
wrdata ra_restart.txt v(xa.inp) v(xa.inn) v(xa.resp) v(xa.resn) v(xa.xdut.vb) v(amp_en_a) v(bias_en_a) v(code_valid_a) v(clock_lost_a) v(xb.inp) v(xb.inn) v(xb.resp) v(xb.resn) v(xb.xdut.vb) v(amp_en_b) v(bias_en_b) v(code_valid_b) v(clock_lost_b)
* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py ngspice
.endc
.end
