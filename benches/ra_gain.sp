ra_gain: residue-amplifier gain just before a bias refresh, energy, swing memory and hold step

.param tslot=62.5n tconv=1u t0=250n tr=100p rs=300 base=0.5
.param vres=7.8m

* SUPPLIES
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
Vcm vcmsrc 0 {0.6*vref}
Rcm vcmsrc vcmt 100
Xcmdec vcmt 0 cap_cmim w=81.6u l=81.6u

* CLOCK AND PHASES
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
* sample_top is also high through reset, so the top plates start at V_CMT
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
* 0 (the refresh) and 1 fire +r, 2 fires zero, 12 and 13 fire zero after swings of opposite sign,
* 14 and 15 fire +r and -r just before the next refresh. The rest fire zero.
Vsgn swing 0 PWL(0 1 {t0+13*tconv} 1 {t0+13*tconv+0.2n} -1 {t0+14*tconv} -1 {t0+14*tconv+0.2n} 1)
Rsgn swing 0 1meg
Vres res 0 PWL(0 0
+ {t0+11.5*tslot} 0 {t0+11.5*tslot+0.2n} {vres} {t0+tconv} {vres} {t0+tconv+0.2n} 0
+ {t0+tconv+11.5*tslot} 0 {t0+tconv+11.5*tslot+0.2n} {vres} {t0+2*tconv} {vres} {t0+2*tconv+0.2n} 0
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

* top plates to V_CMT during sample_top
Xstpn inp sample_top vcmt 0 sg13_lv_nmos w=0.5u l=0.13u
Xstpp inp sample_top_b vcmt vddb sg13_lv_pmos w=4u l=0.13u
Xstnn inn sample_top vcmt 0 sg13_lv_nmos w=0.5u l=0.13u
Xstnp inn sample_top_b vcmt vddb sg13_lv_pmos w=4u l=0.13u

* DEVICE AND LOAD
Xdut inp inn resp resn vcmt clk amp_en res_rst bias_en bias_hold vdd 0 ra_core
Xint resp resn intp intn vcmt share res_rst int_clr vddb 0 integrator

* Stand-in for the integrator cell until it lands: C_INT per side, share and clear switches.
.subckt integrator resp resn intp intn vcmt share res_rst int_clr vdd vss
Xi1n share_n share vss vss sg13_lv_nmos w=0.3u l=0.13u
Xi1p share_n share vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xi2n share_p share_n vss vss sg13_lv_nmos w=0.3u l=0.13u
Xi2p share_p share_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xi3n clr_n int_clr vss vss sg13_lv_nmos w=0.3u l=0.13u
Xi3p clr_n int_clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xi4n clr_p clr_n vss vss sg13_lv_nmos w=0.3u l=0.13u
Xi4p clr_p clr_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
Xspn resp share_p intp vss sg13_lv_nmos w=1u l=0.5u
Xspp resp share_n intp vdd sg13_lv_pmos w=1u l=0.13u
Xsnn resn share_p intn vss sg13_lv_nmos w=1u l=0.5u
Xsnp resn share_n intn vdd sg13_lv_pmos w=1u l=0.13u
Xclp intp clr_p vcmt vss sg13_lv_nmos w=1u l=0.5u
Xcln intn clr_p vcmt vss sg13_lv_nmos w=1u l=0.5u
Xcip intp vss cap_cmim w=23.1u l=23.1u
Xcin intn vss cap_cmim w=23.1u l=23.1u
.ends integrator

.control
save v(inp) v(inn) v(resp) v(resn) v(xdut.vb) v(vdd) i(vdd)
tran 0.5n 16.2u

let t0 = 250n
let ts = 62.5n
let tc = 1u
let tin = 11.95*ts
let tout = 13.4*ts
let din = v(inp) - v(inn)
let dout = v(resp) - v(resn)
let cm = 0.5*(v(resp) + v(resn))

* refresh conversion (0), the next (1) and the zero point (2)
meas tran in0 find din at=t0+tin
meas tran out0 find dout at=t0+tout
meas tran in1 find din at=t0+tc+tin
meas tran out1 find dout at=t0+tc+tout
meas tran in2 find din at=t0+2*tc+tin
meas tran out2 find dout at=t0+2*tc+tout
let g0 = (out0 - out2)/(in0 - in2)
let g1 = (out1 - out2)/(in1 - in2)
let refresh_gain = 100*(g0/g1 - 1)

* zero residue after swings of both signs (12, 13)
meas tran in12 find din at=t0+12*tc+tin
meas tran out12 find dout at=t0+12*tc+tout
meas tran in13 find din at=t0+13*tc+tin
meas tran out13 find dout at=t0+13*tc+tout
let swing_diff = 1000*abs(out12 - out13)
let swing_in = 1e6*(in12 - in13)

* last two conversions before the next refresh (14, 15)
meas tran in14 find din at=t0+14*tc+tin
meas tran out14 find dout at=t0+14*tc+tout
meas tran in15 find din at=t0+15*tc+tin
meas tran out15 find dout at=t0+15*tc+tout
let gain = (out14 - out15)/(in14 - in15)
let offset = 1000*0.5*(out14 + out15)
meas tran cm15 find cm at=t0+15*tc+tout

* hold step and droop of V_B
meas tran vbhold find v(xdut.vb) at=t0+10.5*ts-0.5n
meas tran vbopen find v(xdut.vb) at=t0+10.5*ts+25n
meas tran vblast find v(xdut.vb) at=t0+15*tc+12*ts
let vb_step = 1000*(vbopen - vbhold)
let vb_droop = 1000*(vbopen - vblast)

* supply energy per conversion over one refresh period
let pdd = -v(vdd)*i(vdd)
meas tran edd integ pdd from=t0 to=t0+16*tc
let energy = 1e12*edd/16

echo "gain = $&gain"
echo "energy_pj = $&energy"
echo "swing_diff_mv = $&swing_diff"
echo "vb_step_mv = $&vb_step"
echo "refresh_gain_pct = $&refresh_gain"
echo "swing_input_uv = $&swing_in"
echo "offset_mv = $&offset"
echo "out_cm_v = $&cm15"
echo "vb_v = $&vbhold"
echo "vb_droop_mv = $&vb_droop"
.endc
.end
