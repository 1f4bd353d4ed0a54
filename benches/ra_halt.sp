ra_halt: supply current of ra_core 2 us after the clock stops, six stop points

.param tslot=62.5n tconv=1u t0=250n tr=100p rs=300
.param tamp_hi={t0+tconv+12*tslot+5n} tamp_lo={t0+tconv+12.5*tslot+5n}
.param tref_hi={t0+5*tslot+5n} tref_lo={t0+5.5*tslot+5n}
.param tidle_hi={t0+tconv+15*tslot+5n} tidle_lo={t0+tconv+15.5*tslot+5n}

* SUPPLIES
Vdb vddb 0 {vdd}
Vcm vcmsrc 0 {0.6*vref}
Rcm vcmsrc vcmt 100
Xcmdec vcmt 0 cap_cmim w=81.6u l=81.6u

* FREE-RUNNING CLOCK AND PHASES
Vclk clk 0 PULSE(0 {vdd} 0 {tr} {tr} {tslot/2-tr} {tslot})
Vamp amp 0 PULSE(0 {vdd} {t0+12*tslot} {tr} {tr} {tslot-tr} {tconv})
Vrr rr 0 PULSE({vdd} 0 {t0+12*tslot} {tr} {tr} {2.5*tslot-tr} {tconv})
Vsh sh 0 PULSE(0 {vdd} {t0+13.5*tslot} {tr} {tr} {tslot/2-tr} {tconv})
Vben ben 0 PULSE(0 {vdd} {t0} {tr} {tr} {11*tslot-tr} {16*tconv})
Vbh bh 0 PULSE(0 {vdd} {t0+tslot/2} {tr} {tr} {10*tslot-tr} {16*tconv})
Vclr clrs 0 PWL(0 {vdd} {t0-tr} {vdd} {t0} 0)
Rclr clrs int_clr {rs}
* The clock is low at the operating point, so every core starts tripped and lost_clear releases it.
Vlc lcs 0 PWL(0 0 {t0-2*tslot} 0 {t0-2*tslot+tr} {vdd} {t0-tslot} {vdd} {t0-tslot+tr} 0)
Rlc lcs lost_clear {rs}

* STOP POINTS
* Each point stops the clock at its own time and freezes every phase where the logic leaves it.
.subckt halt_point clk amp rr sh ben bh int_clr lost_clear vcmt vdd vddb vss
+ tstop=1u clkv=0 ampv=0 rrv=0 benv=0 bhv=0 vtop=0
Bclk c 0 V = time < {tstop} ? v(clk) : {clkv}
Bamp a 0 V = time < {tstop} ? v(amp) : {ampv}
Brr r 0 V = time < {tstop} ? v(rr) : {rrv}
Bsh s 0 V = time < {tstop} ? v(sh) : 0
Bben e 0 V = time < {tstop} ? v(ben) : {benv}
Bbh h 0 V = time < {tstop} ? v(bh) : {bhv}
Rc c cd {rs}
Ra a ad {rs}
Rr r rd {rs}
Rs s sd {rs}
Re e ed {rs}
Rh h hd {rs}
Vtp tps 0 {0.6*vref+vtop/2}
Vtn tns 0 {0.6*vref-vtop/2}
Rtp tps inp 1meg
Rtn tns inn 1meg
Xtopp inp 0 cap_cmim w=25.8u l=25.8u
Xtopn inn 0 cap_cmim w=25.8u l=25.8u
Xdut inp inn resp resn vcmt cd ad rd ed hd lost_clear clock_lost vdd vss ra_core
Xint resp resn intp intn vcmt sd rd int_clr vddb vss integrator
.ends halt_point

Vd1 vd1 0 {vdd}
Vd2 vd2 0 {vdd}
Vd3 vd3 0 {vdd}
Vd4 vd4 0 {vdd}
Vd5 vd5 0 {vdd}
Vd6 vd6 0 {vdd}
Xp1 clk amp rr sh ben bh int_clr lost_clear vcmt vd1 vddb 0 halt_point tstop={tamp_hi} clkv={vdd} ampv={vdd} vtop=4m
Xp2 clk amp rr sh ben bh int_clr lost_clear vcmt vd2 vddb 0 halt_point tstop={tamp_lo} ampv={vdd} vtop=4m
Xp3 clk amp rr sh ben bh int_clr lost_clear vcmt vd3 vddb 0 halt_point tstop={tref_hi} clkv={vdd} rrv={vdd} benv={vdd} bhv={vdd} vtop=0.4
Xp4 clk amp rr sh ben bh int_clr lost_clear vcmt vd4 vddb 0 halt_point tstop={tref_lo} rrv={vdd} benv={vdd} bhv={vdd} vtop=0.4
Xp5 clk amp rr sh ben bh int_clr lost_clear vcmt vd5 vddb 0 halt_point tstop={tidle_hi} clkv={vdd} rrv={vdd}
Xp6 clk amp rr sh ben bh int_clr lost_clear vcmt vd6 vddb 0 halt_point tstop={tidle_lo} rrv={vdd}

.control
save v(vd1) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6)
save v(xp1.clock_lost) v(xp2.clock_lost) v(xp3.clock_lost) v(xp4.clock_lost) v(xp5.clock_lost) v(xp6.clock_lost)
tran 0.5n 4.4u

let t0 = 250n
let ts = 62.5n
let tc = 1u
let stops = vector(6)
let stops[0] = t0 + tc + 12*ts + 5n
let stops[1] = t0 + tc + 12.5*ts + 5n
let stops[2] = t0 + 5*ts + 5n
let stops[3] = t0 + 5.5*ts + 5n
let stops[4] = t0 + tc + 15*ts + 5n
let stops[5] = t0 + tc + 15.5*ts + 5n
let half = 0.5*v(vd1)[0]

* Stop times for benches/ra_post.py, which averages each current over 100 ns from 2 us after its stop.
let stop1 = stops[0]
let stop2 = stops[1]
let stop3 = stops[2]
let stop4 = stops[3]
let stop5 = stops[4]
let stop6 = stops[5]
echo "stop_amp_high $&stop1" > times.txt
echo "stop_amp_low $&stop2" >> times.txt
echo "stop_refresh_high $&stop3" >> times.txt
echo "stop_refresh_low $&stop4" >> times.txt
echo "stop_between_high $&stop5" >> times.txt
echo "stop_between_low $&stop6" >> times.txt
* At sharp edges ngspice steps by about a femtosecond; fifteen digits keep those times in order.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata ra_halt.txt i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6)

* Clock-loss trip times
meas tran trip1 when v(xp1.clock_lost)=half rise=last
meas tran trip2 when v(xp2.clock_lost)=half rise=last
meas tran trip3 when v(xp3.clock_lost)=half rise=last
meas tran trip4 when v(xp4.clock_lost)=half rise=last
meas tran trip5 when v(xp5.clock_lost)=half rise=last
meas tran trip6 when v(xp6.clock_lost)=half rise=last
let d1 = 1e9*(trip1 - stops[0])
let d2 = 1e9*(trip2 - stops[1])
let d3 = 1e9*(trip3 - stops[2])
let d4 = 1e9*(trip4 - stops[3])
let d5 = 1e9*(trip5 - stops[4])
let d6 = 1e9*(trip6 - stops[5])

echo "trip_amp_high_ns = $&d1"
echo "trip_amp_low_ns = $&d2"
echo "trip_refresh_high_ns = $&d3"
echo "trip_refresh_low_ns = $&d4"
echo "trip_between_high_ns = $&d5"
echo "trip_between_low_ns = $&d6"
* CPU time of this run
shell python3 $ROOT/benches/run_cpu.py ngspice
.endc
.end
