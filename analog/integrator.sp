.subckt integrator resp resn intp intn vcmt share res_rst int_clr vdd vss

* CONTROL BUFFERS
* hold puts the restore capacitors in their hold position. int_clr forces it, so a clear
* also empties them.
xholdp1 holdmid res_rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ NOR, series PMOS doubled
xholdp2 holdb int_clr holdmid vdd sg13_lv_pmos w=0.6u l=0.13u
xholdn1 holdb res_rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xholdn2 holdb int_clr vss vss sg13_lv_nmos w=0.3u l=0.13u
xholdip hold holdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ eight switch gates, edges well under 1 ns
xholdin hold holdb vss vss sg13_lv_nmos w=0.3u l=0.13u
xshare1p shareb share vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum load on the logic
xshare1n shareb share vss vss sg13_lv_nmos w=0.3u l=0.13u
xshare2p sharei shareb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xshare2n sharei shareb vss vss sg13_lv_nmos w=0.3u l=0.13u
xclear1p clearb int_clr vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclear1n clearb int_clr vss vss sg13_lv_nmos w=0.3u l=0.13u
xclear2p cleari clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclear2n cleari clearb vss vss sg13_lv_nmos w=0.3u l=0.13u

* INTEGRATING CAPACITORS
* 0.665 pF fixed, 0.2 pF restore capacitor and about 30 fF of wiring, switches and comparator
* gate give about 0.9 pF per side. The restore loses about 1.3% of the differential per
* conversion to the plate parasitics, which takes the pole from 0.89 down to about 0.88.
xintp intp vss cap_cmim w=21u l=21u $ 665 fF
xintn intn vss cap_cmim w=21u l=21u
xwirep intp vss cparasitic c=15f
xwiren intn vss cparasitic c=15f

* SHARE SWITCHES
* At 1.08 V and -40 C neither device passes 0.6 V well. l=0.3u on the NMOS gains from the
* reverse short-channel effect, and the PMOS carries a C_RES common mode above V_CMT.
xsharepn resp sharei intp vss sg13_lv_nmos w=1u l=0.3u $ settles 50 fF in 31 ns at slow
xsharepp resp shareb intp vdd sg13_lv_pmos w=1u l=0.13u
xsharenn resn sharei intn vss sg13_lv_nmos w=1u l=0.3u
xsharenp resn shareb intn vdd sg13_lv_pmos w=1u l=0.13u

* COMMON-MODE RESTORE
* Each restore capacitor hangs between one side and vcmt. When res_rst changes, both are
* reversed and swapped to the other side, which keeps the differential charge and turns the
* common-mode error round, so it shrinks by (C - C_r)/(C + C_r) at every change.
* The two positions take hold and holdb the other way round. Their NMOS overlap for one
* inverter delay, which moves well under 0.1% of the differential through switches of 100 kOhm.
xrestorea restorea1 restorea2 cap_cmim w=11.5u l=11.5u $ 200 fF, about halves the error at each change
xrestoreb restoreb1 restoreb2 cap_cmim w=11.5u l=11.5u
xwirea1 restorea1 vss cparasitic c=1.5f $ plate to substrate and wiring, estimate
xwirea2 restorea2 vss cparasitic c=1.5f
xwireb1 restoreb1 vss cparasitic c=1.5f
xwireb2 restoreb2 vss cparasitic c=1.5f

* hold: a1 to intp, a2 to vcmt, b1 to intn, b2 to vcmt
xa1pn restorea1 hold intp vss sg13_lv_nmos w=0.6u l=0.3u $ 66 kOhm at slow; larger adds plate parasitics
xa1pp restorea1 holdb intp vdd sg13_lv_pmos w=0.6u l=0.13u
xa2cn restorea2 hold vcmt vss sg13_lv_nmos w=0.6u l=0.3u
xa2cp restorea2 holdb vcmt vdd sg13_lv_pmos w=0.6u l=0.13u
xb1nn restoreb1 hold intn vss sg13_lv_nmos w=0.6u l=0.3u
xb1np restoreb1 holdb intn vdd sg13_lv_pmos w=0.6u l=0.13u
xb2cn restoreb2 hold vcmt vss sg13_lv_nmos w=0.6u l=0.3u
xb2cp restoreb2 holdb vcmt vdd sg13_lv_pmos w=0.6u l=0.13u

* released: a2 to intn, a1 to vcmt, b2 to intp, b1 to vcmt
xa2nn restorea2 holdb intn vss sg13_lv_nmos w=0.6u l=0.3u
xa2np restorea2 hold intn vdd sg13_lv_pmos w=0.6u l=0.13u
xa1cn restorea1 holdb vcmt vss sg13_lv_nmos w=0.6u l=0.3u
xa1cp restorea1 hold vcmt vdd sg13_lv_pmos w=0.6u l=0.13u
xb2pn restoreb2 holdb intp vss sg13_lv_nmos w=0.6u l=0.3u
xb2pp restoreb2 hold intp vdd sg13_lv_pmos w=0.6u l=0.13u
xb1cn restoreb1 holdb vcmt vss sg13_lv_nmos w=0.6u l=0.3u
xb1cp restoreb1 hold vcmt vdd sg13_lv_pmos w=0.6u l=0.13u

* CLEAR
xclearpn intp cleari vcmt vss sg13_lv_nmos w=0.6u l=0.3u $ time constant 60 ns at slow, settled within 0.5 us
xclearpp intp clearb vcmt vdd sg13_lv_pmos w=0.6u l=0.13u
xclearnn intn cleari vcmt vss sg13_lv_nmos w=0.6u l=0.3u
xclearnp intn clearb vcmt vdd sg13_lv_pmos w=0.6u l=0.13u

.ends integrator
