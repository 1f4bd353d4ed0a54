.subckt comparator inp inn auxp auxn clk out vdd vss

* CLOCK BUFFER
xclk1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the logic
xclk1p clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclk2n clki clkb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the tail switches and four reset gates
xclk2p clki clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* TAIL BIAS
* The reference runs all the time. A long PMOS with its gate at vss sets it, so no megohm
* resistor is needed, and the sinks mirror it only while clk is high.
xbiasp bias vss vdd vdd sg13_lv_pmos w=0.15u l=12u $ 0.38 to 0.56 uA over the corners
xbiasn bias bias vss vss sg13_lv_nmos w=1.25u l=1u $ each 2u finger of a sink takes 1.6 times its current

* TAILS
* Each pair has its own saturated current sink, so the common mode of one input cannot steer
* current into the other pair. k follows the ratio of the sinks, 7 fingers to 12.
* The switches sit above the sinks so that the sinks' drains, not the bias line, take the clock.
xswitchm tailm clki sinkm vss sg13_lv_nmos w=4u l=0.13u $ a few mV of drop at slow
xsinkm sinkm bias vss vss sg13_lv_nmos w=24u l=1u ng=12 $ wide for matching and a low saturation voltage
xswitcha taila clki stopa vss sg13_lv_nmos w=4u l=0.13u
xstopa stopa pass sinka vss sg13_lv_nmos w=4u l=0.13u
xsinka sinka bias vss vss sg13_lv_nmos w=14u l=1u ng=7

* INPUT PAIRS
* l=1u has nearly the lowest threshold at slow (reverse short-channel effect). The main pair is wide
* so that its source stays 0.2 V above vss at slow with 0.55 V at its gates. The auxiliary pair
* runs at three times that density, which its input, held within 10 mV of V_CMT, can afford,
* and its small area keeps the kickback onto the integrator below the first cut's.
xmainp dn inp tailm vss sg13_lv_nmos w=37.5u l=1u ng=15
xmainn dp inn tailm vss sg13_lv_nmos w=37.5u l=1u ng=15
xauxp auxdn auxp taila vss sg13_lv_nmos w=7u l=1u ng=7
xauxn auxdp auxn taila vss sg13_lv_nmos w=7u l=1u ng=7

* AUXILIARY FREEZE
* Once either latch output falls, the auxiliary pair is cut from the latch and from its sink.
* Otherwise its drains and source follow the main pair's down to vss, and the channel that forms
* under its whole gate draws common-mode charge off the integrator until the next reset.
xpassn auxdn pass dn vss sg13_lv_nmos w=2u l=0.13u
xpassp auxdp pass dp vss sg13_lv_nmos w=2u l=0.13u
xpassp1 passmid raise vdd vdd sg13_lv_pmos w=1u l=0.13u
xpassp2 pass lower passmid vdd sg13_lv_pmos w=1u l=0.13u
xpassn1 pass raise vss vss sg13_lv_nmos w=0.5u l=0.13u
xpassn2 pass lower vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH
xlatchnn outn outp dn vss sg13_lv_nmos w=2u l=0.26u $ four times the area of the first cut for matching
xlatchnp outp outn dp vss sg13_lv_nmos w=2u l=0.26u
xlatchpn outn outp vdd vdd sg13_lv_pmos w=2u l=0.26u
xlatchpp outp outn vdd vdd sg13_lv_pmos w=2u l=0.26u

* The output loads set the integration time, and with it the noise.
xloadn outn vss cap_cmim w=4u l=4u $ 26 fF
xloadp outp vss cap_cmim w=4u l=4u

* RESET
xresetn outn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetp outp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetdn dn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetdp dp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* OUTPUT BUFFERS
* An inverter's input charge does not depend on the stored state, so the latch outputs see equal
* loads whatever the SR latch holds. Driving the latch gates directly left 0.8 mV of memory at slow.
xraisep raise outn vdd vdd sg13_lv_pmos w=1u l=0.13u
xraisen raise outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xlowerp lower outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlowern lower outp vss vss sg13_lv_nmos w=0.5u l=0.13u

* SR LATCH
xsetp1 setmid lower vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetp2 out outb setmid vdd sg13_lv_pmos w=1u l=0.13u
xsetn1 out lower vss vss sg13_lv_nmos w=0.5u l=0.13u $ drives one logic input
xsetn2 out outb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrstp1 rstmid raise vdd vdd sg13_lv_pmos w=1u l=0.13u
xrstp2 outb out rstmid vdd sg13_lv_pmos w=1u l=0.13u
xrstn1 outb raise vss vss sg13_lv_nmos w=0.5u l=0.13u
xrstn2 outb out vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
