.subckt comparator inp inn auxp auxn clk out vdd vss

* CLOCK BUFFER
xclk1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u $ small load on the logic
xclk1p clkb clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xclk2n clki clkb vss vss sg13_lv_nmos w=1u l=0.13u $ drives the tail and four reset gates
xclk2p clki clkb vdd vdd sg13_lv_pmos w=2u l=0.13u

* TAIL
xtail tail clki vss vss sg13_lv_nmos w=0.5u l=0.5u $ limits the current at fast, so the pairs stay in weak inversion

* INPUT PAIRS
* Both pairs use 1 um fingers of the same length, so gm_aux/gm_main = 8/15 at equal common mode.
* At 0.6 V gate and the slow corner, l=0.3u carries five times the current of l=0.13u
* (reverse short-channel effect), which gives the headroom.
xmainp dn inp tail vss sg13_lv_nmos w=15u l=0.3u ng=15 $ wide for gm/I, hence noise
xmainn dp inn tail vss sg13_lv_nmos w=15u l=0.3u ng=15
xauxp dn auxp tail vss sg13_lv_nmos w=8u l=0.3u ng=8 $ k = 8/15
xauxn dp auxn tail vss sg13_lv_nmos w=8u l=0.3u ng=8

* LATCH
xlatchnn outn outp dn vss sg13_lv_nmos w=1u l=0.13u $ decision in 5.5 ns at slow with 1 mV in
xlatchnp outp outn dp vss sg13_lv_nmos w=1u l=0.13u
xlatchpn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u
xlatchpp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u

* The output loads set the integration time, and with it the noise.
xloadn outn vss cap_cmim w=6u l=6u $ 55 fF, noise below 250 uV at fast
xloadp outp vss cap_cmim w=6u l=6u

* RESET
xresetn outn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ recharges 60 fF in a few ns at slow
xresetp outp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetdn dn clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xresetdp dp clki vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* SR LATCH
* The latch outputs drive the lower NMOS of each NAND, whose gate charge does not depend on
* the stored state. On the upper NMOS the stored state would load one side more than the other
* and pull the decision towards the previous one.
xsetp1 out outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ drives one logic input
xsetp2 out outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsetn2 out outb setmid vss sg13_lv_nmos w=0.5u l=0.13u
xsetn1 setmid outn vss vss sg13_lv_nmos w=0.5u l=0.13u
xrstp1 outb outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrstp2 outb out vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xrstn2 outb out rstmid vss sg13_lv_nmos w=0.5u l=0.13u
xrstn1 rstmid outp vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends comparator
