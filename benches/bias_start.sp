bias_start: V_B settling from zero current and an empty hold capacitor in one refresh

.param tslot=62.5n t0=250n tr=100p rs=300 base=0.5

* SUPPLIES
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
Vcm vcmsrc 0 {0.6*vref}
Rcm vcmsrc vcmt 100
Xcmdec vcmt 0 cap_cmim w=81.6u l=81.6u

* CLOCK AND PHASES
* The clock is low at the operating point, so the core starts tripped. The clock runs from t = 0
* and lost_clear releases the trip before the refresh, as the logic does after reset.
Vclk clks 0 PULSE(0 {vdd} 0 {tr} {tr} {tslot/2-tr} {tslot})
Rclk clks clk {rs}
Vamp amps 0 PULSE(0 {vdd} {t0+12*tslot} {tr} {tr} {tslot-tr} 1u)
Ramp amps amp_en {rs}
Vrr rrs 0 PULSE({vdd} 0 {t0+12*tslot} {tr} {tr} {2.5*tslot-tr} 1u)
Rrr rrs res_rst {rs}
Vsh shs 0 PULSE(0 {vdd} {t0+13.5*tslot} {tr} {tr} {tslot/2-tr} 1u)
Rsh shs share {rs}
Vben bens 0 PULSE(0 {vdd} {t0} {tr} {tr} {11*tslot-tr} 16u)
Rben bens bias_en {rs}
Vbh bhs 0 PULSE(0 {vdd} {t0+tslot/2} {tr} {tr} {10*tslot-tr} 16u)
Rbh bhs bias_hold {rs}
Vclr clrs 0 PWL(0 {vdd} {t0-tr} {vdd} {t0} 0)
Rclr clrs int_clr {rs}
Vlc lcs 0 PWL(0 0 {t0-2*tslot} 0 {t0-2*tslot+tr} {vdd} {t0-tslot} {vdd} {t0-tslot+tr} 0)
Rlc lcs lost_clear {rs}
* sample_top is also high through reset, so the top plates start at V_CMT
Vst sts 0 PULSE({vdd} 0 {t0+2*tslot} {tr} {tr} {1u-2*tslot-tr} 1u)
Rst sts sample_top {rs}
Vstb stbs 0 PULSE(0 {vdd} {t0+2*tslot} {tr} {tr} {1u-2*tslot-tr} 1u)
Rstb stbs sample_top_b {rs}

* DAC TOP PLATES, held at V_CMT
Vbot bot 0 {base}
Xtopp inp bot cap_cmim w=25.8u l=25.8u
Xtopn inn bot cap_cmim w=25.8u l=25.8u
Xstpn inp sample_top vcmt 0 sg13_lv_nmos w=0.5u l=0.13u
Xstpp inp sample_top_b vcmt vddb sg13_lv_pmos w=4u l=0.13u
Xstnn inn sample_top vcmt 0 sg13_lv_nmos w=0.5u l=0.13u
Xstnp inn sample_top_b vcmt vddb sg13_lv_pmos w=4u l=0.13u

* DEVICE AND LOAD
Xdut inp inn resp resn vcmt clk amp_en res_rst bias_en bias_hold lost_clear clock_lost vdd 0 ra_core
Xint resp resn intp intn vcmt share res_rst int_clr vddb 0 integrator
.ic v(xdut.vb)=0


.control
save v(xdut.vb) i(vdd)
tran 0.2n 0.95u

* Settling is judged by benches/ra_post.py up to the opening of the hold switch.
let t0 = 250n
let hold_open = t0 + 10.5*62.5n
echo "t0 $&t0" > times.txt
echo "hold_open $&hold_open" >> times.txt

* At sharp edges ngspice steps by about a femtosecond; fifteen digits keep those times in order.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt v(xdut.vb)
* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py ngspice
.endc
.end
