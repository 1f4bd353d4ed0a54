ra_gain: residue-amplifier gain just before a bias refresh, energy, swing memory and hold step

.param tslot=62.5n tconv={16*tslot} t0=250n tr=100p rs=300 base=0.5
.param vres=7.8m
* A larger residue in conversion 3 shows the compression; the model bench sets it, the gain row leaves it at zero.
.param vres_large=0
* Moves the common mode that the top plates are reset to and sampled at away from V_CMT.
.param top_offset=0

* SUPPLIES
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
Vcm vcmsrc 0 {0.6*vref}
Rcm vcmsrc vcmt 100
Xcmdec vcmt 0 cap_cmim w=81.6u l=81.6u
Vtcm tcmsrc 0 {0.6*vref+top_offset}
Rtcm tcmsrc topcm 100
Xtcmdec topcm 0 cap_cmim w=81.6u l=81.6u

* CLOCK AND PHASES
* The clock is low at the operating point, so the core starts tripped and lost_clear releases it
* before the first refresh.
Vclk clks 0 PULSE(0 {vdd} 0 {tr} {tr} {tslot/2-tr} {tslot})
Rclk clks clk {rs}
Vamp amps 0 PULSE(0 {vdd} {t0+12*tslot} {tr} {tr} {tslot-tr} {tconv})
Ramp amps amp_en {rs}
Vrr rrs 0 PULSE({vdd} 0 {t0+12*tslot} {tr} {tr} {2.5*tslot-tr} {tconv})
Rrr rrs res_rst {rs}
Vsh shs 0 PULSE(0 {vdd} {t0+13.5*tslot} {tr} {tr} {tslot/2-tr} {tconv})
Rsh shs share {rs}
Vben bens 0 PULSE(0 {vdd} {t0} {tr} {tr} {11*tslot-tr} {16*tconv})
Rben bens bias_en {rs}
Vbh bhs 0 PULSE(0 {vdd} {t0+tslot/2} {tr} {tr} {10*tslot-tr} {16*tconv})
Rbh bhs bias_hold {rs}
Vclr clrs 0 PWL(0 {vdd} {t0-tr} {vdd} {t0} 0)
Rclr clrs int_clr {rs}
Vlc lcs 0 PWL(0 0 {t0-2*tslot} 0 {t0-2*tslot+tr} {vdd} {t0-tslot} {vdd} {t0-tslot+tr} 0)
Rlc lcs lost_clear {rs}
* sample_top is also high through reset, so the top plates start at their common mode
Vst sts 0 PULSE({vdd} 0 {t0+2*tslot} {tr} {tr} {tconv-2*tslot-tr} {tconv})
Rst sts sample_top {rs}
Vstb stbs 0 PULSE(0 {vdd} {t0+2*tslot} {tr} {tr} {tconv-2*tslot-tr} {tconv})
Rstb stbs sample_top_b {rs}

* DAC TOP PLATES
* The bottoms replay a SAR search from +0.89 V (sign from swing) and land on the residue
* from the res source at the falling edge in slot 11.
Vpat pat 0 PWL(0 0 {2.5*tslot} 0 {2.5*tslot+0.2n} 0.89 {3.5*tslot} 0.89 {3.5*tslot+0.2n} 0.39
+ {4.5*tslot} 0.39 {4.5*tslot+0.2n} 0.14 {5.5*tslot} 0.14 {5.5*tslot+0.2n} 0.015
+ {6.5*tslot} 0.015 {6.5*tslot+0.2n} -0.0475 {7.5*tslot} -0.0475 {7.5*tslot+0.2n} -0.016
+ {8.5*tslot} -0.016 {8.5*tslot+0.2n} -0.00037 {9.5*tslot} -0.00037 {9.5*tslot+0.2n} 0.0075
+ {10.5*tslot} 0.0075 {10.5*tslot+0.2n} 0.0036 {11.5*tslot} 0.0036 {11.5*tslot+0.2n} 0
+ {tconv} 0) r=0 td={t0}
Rpat pat 0 1meg

* swing sign and residue of each conversion
* 0 (the refresh) and 1 fire +r, 2 fires zero, 3 fires vres_large, 12 and 13 fire zero after swings of opposite sign,
* 14 and 15 fire +r and -r just before the next refresh. The rest fire zero.
Vsgn swing 0 PWL(0 1 {t0+13*tconv} 1 {t0+13*tconv+0.2n} -1 {t0+14*tconv} -1 {t0+14*tconv+0.2n} 1)
Rsgn swing 0 1meg
Vres res 0 PWL(0 0
+ {t0+11.5*tslot} 0 {t0+11.5*tslot+0.2n} {vres} {t0+tconv} {vres} {t0+tconv+0.2n} 0
+ {t0+tconv+11.5*tslot} 0 {t0+tconv+11.5*tslot+0.2n} {vres} {t0+2*tconv} {vres} {t0+2*tconv+0.2n} 0
+ {t0+3*tconv+11.5*tslot} 0 {t0+3*tconv+11.5*tslot+0.2n} {vres_large} {t0+4*tconv} {vres_large} {t0+4*tconv+0.2n} 0
+ {t0+14*tconv+11.5*tslot} 0 {t0+14*tconv+11.5*tslot+0.2n} {vres} {t0+15*tconv} {vres} {t0+15*tconv+0.2n} 0
+ {t0+15*tconv+11.5*tslot} 0 {t0+15*tconv+11.5*tslot+0.2n} {-vres})
Rresv res 0 1meg
Bbp botpd 0 V = {base} + 0.5*(v(swing)*v(pat) + v(res))
Bbn botnd 0 V = {base} - 0.5*(v(swing)*v(pat) + v(res))
Rbp botpd botp 1k
Rbn botnd botn 1k
Xtopp inp botp cap_cmim w=25.8u l=25.8u
Xtopn inn botn cap_cmim w=25.8u l=25.8u
Xwtp inp 0 cparasitic c=20f
Xwtn inn 0 cparasitic c=20f

* top plates to V_CMT plus top_offset during sample_top
Xstpn inp sample_top topcm 0 sg13_lv_nmos w=0.5u l=0.13u
Xstpp inp sample_top_b topcm vddb sg13_lv_pmos w=4u l=0.13u
Xstnn inn sample_top topcm 0 sg13_lv_nmos w=0.5u l=0.13u
Xstnp inn sample_top_b topcm vddb sg13_lv_pmos w=4u l=0.13u

* DEVICE AND LOAD
Xdut inp inn resp resn vcmt clk amp_en res_rst bias_en bias_hold lost_clear clock_lost vdd 0 ra_core
Xint resp resn intp intn vcmt share res_rst int_clr vddb 0 integrator
Xwrp resp 0 cparasitic c=4f    ; adc_core's xw_resp
Xwrn resn 0 cparasitic c=4f    ; adc_core's xw_resn

* Sixteen conversions of a small core: a 0.1 fC charge tolerance and a 4 ns largest step cut the
* CPU time fourfold, and on the extracted core at typ move the gain by -0.4 % and the energy by -1 %.
.option chgtol=1e-13

.csparam clock_slot={tslot}

.control
save v(inp) v(inn) v(resp) v(resn) v(intp) v(intn) v(xdut.vb) i(vdd)
save v(xdut.xamp.src) v(xdut.xamp.tsw) v(xdut.xamp.outp) v(xdut.xamp.outn)
tran 0.5n 16.3u 0 4n

* Sampling times, read by benches/ra_post.py: residue late in slot 11, output in slot 13 before share.
let t0 = 250n
let ts = clock_slot
let conversion = 16*ts
echo "t0 $&t0" > times.txt
echo "conversion $&conversion" >> times.txt
let sample_in = 11.95*ts
let sample_out = 13.4*ts
echo "sample_in $&sample_in" >> times.txt
echo "sample_out $&sample_out" >> times.txt
let hold_open = t0 + 10.5*ts
echo "hold_open $&hold_open" >> times.txt

* Headroom window: the amplifying slot, from 5 ns after amp_en rises, once the clamp on the
* pair's common source has let go, to the end of the slot.
let amp_on = 12*ts + 5n
let amp_off = 13*ts
echo "amp_on $&amp_on" >> times.txt
echo "amp_off $&amp_off" >> times.txt

* At sharp edges ngspice steps by about a femtosecond; fifteen digits keep those times in order.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata ra_gain.txt v(inp) v(inn) v(resp) v(resn) v(intp) v(intn) v(xdut.vb) i(vdd)
+ v(xdut.xamp.src) v(xdut.xamp.tsw) v(xdut.xamp.outp) v(xdut.xamp.outn)
* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py ngspice
.endc
.end
