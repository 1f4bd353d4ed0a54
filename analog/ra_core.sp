* LOGIC GATES
.subckt ra_inv a y vdd vss wn=0.3u wp=0.6u
Xn y a vss vss sg13_lv_nmos w={wn} l=0.13u    ; minimum length has the least off-state leakage
Xp y a vdd vdd sg13_lv_pmos w={wp} l=0.3u    ; L=0.3 cuts off-state leakage at fast
.ends ra_inv

.subckt ra_nor a b y vdd vss
Xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
Xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xpa mid a vdd vdd sg13_lv_pmos w=1u l=0.3u    ; wider for the series pair
Xpb y b mid vdd sg13_lv_pmos w=1u l=0.3u
.ends ra_nor

.subckt ra_nand a b y vdd vss
Xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u    ; wider for the series pair
Xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
Xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.3u
Xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.3u
.ends ra_nand

* RESIDUE AMPLIFIER
.subckt ra_amp inp inn resp resn vcmt vb on on_b clamp park vdd vss

* input pair
* Each side is two 4 um halves placed ABBA.
Xinp1 outn inp src vss sg13_lv_nmos w=4u l=2u ng=2    ; weak inversion, gm about 55 uS per side at typ
Xinn1 outp inn src vss sg13_lv_nmos w=4u l=2u ng=2    ; L=2 doubles the output resistance of L=0.5 at 105 C
Xinn2 outp inn src vss sg13_lv_nmos w=4u l=2u ng=2
Xinp2 outn inp src vss sg13_lv_nmos w=4u l=2u ng=2

* tail
* 31 units of 0.6 um, interleaved with the 20 units of the V_B diode: 1.55 times its current, long for matching
Xtail1 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail2 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail3 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail4 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail5 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail6 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail7 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail8 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail9 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail10 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail11 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail12 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail13 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail14 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail15 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail16 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail17 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail18 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail19 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail20 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail21 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail22 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail23 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail24 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail25 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail26 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail27 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail28 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail29 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail30 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
Xtail31 tsw vb vss vss sg13_lv_nmos w=0.6u l=4u
* The switch sits on the drain: the tail keeps its channel while off, so V_B sees no kick.
Xtsw src on tsw vss sg13_lv_nmos w=1u l=0.13u    ; about 20 mV at 5 uA and 105 C

* loads
* Wide diodes in weak inversion hold the outputs about 0.45 V below the header at 105 C, which
* leaves the pair 0.25 V at 1.08 V. The cross pair carries 1.18 times the diode current at the same
* source-gate voltage, so its excess conductance tracks gm and cancels the pair's output conductance.
Xhead top on_b vdd vdd sg13_lv_pmos w=2u l=0.5u    ; 20 mV at 4 uA; L=0.5 for off-state leakage at fast
Xdiop outp outp top vdd sg13_lv_pmos w=3u l=1.5u ng=2    ; 4.5 um2 against the ratio's mismatch; two fingers keep the well under 3 um
Xdion outn outn top vdd sg13_lv_pmos w=3u l=1.5u ng=2
Xcrop outp outn top vdd sg13_lv_pmos w=3.55u l=1.5u ng=2
Xcron outn outp top vdd sg13_lv_pmos w=3.55u l=1.5u ng=2

* output switches
* Wide, because near a 0.6 V common mode at 1.08 V their resistance against C_RES set most of the
* gain's supply dependence.
Xsop_n outp on resp vss sg13_lv_nmos w=4u l=0.13u
Xsop_p outp on_b resp vdd sg13_lv_pmos w=8u l=0.13u ng=4
Xson_n outn on resn vss sg13_lv_nmos w=4u l=0.13u
Xson_p outn on_b resn vdd sg13_lv_pmos w=8u l=0.13u ng=4

* residue capacitor
Xcres resp resn cap_cmim w=5.77u l=5.77u    ; 51 fF

* reset and clamps
* Switches on 0.6 V nodes use L=0.5: at slow a minimum-length NMOS is near 3.5 MOhm per um there.
Xshort resp clamp resn vss sg13_lv_nmos w=0.5u l=0.5u    ; 90 kOhm at slow, a few ns on these nodes
Xclrp resp clamp vcmt vss sg13_lv_nmos w=0.5u l=0.5u
Xclrn resn clamp vcmt vss sg13_lv_nmos w=0.5u l=0.5u
* The outputs end the slot near 0.9 V. Tied to each other and to the common source, and not to
* V_CMT, they start each slot level and keep their charge: clamped to V_CMT, they put about 40 fC
* into it each conversion at fast, which took V_CMT 5.8 mV off at the first valid code.
Xshout outp clamp outn vss sg13_lv_nmos w=0.5u l=0.5u
Xshsrc src clamp outp vss sg13_lv_nmos w=0.5u l=0.5u    ; the pair holds no drain-source voltage while the top plates swing
* While the clock is lost the tied nodes would float for as long as the halt lasts and drift on
* leakage; parked on V_CMT they restart from a known level, and the operating point has a solution.
* Off in every running conversion, so it moves no charge into V_CMT then.
Xpark outp park vcmt vss sg13_lv_nmos w=0.5u l=0.5u
.ends ra_amp

* BIAS
.subckt ra_bias vb en en_b hold hold_b vdd vss

* constant-gm core, K = 8
Xmn1 nb nb vss vss sg13_lv_nmos w=16u l=1u    ; weak inversion, 16 um2 against the offset of the pair
* K = 8 (ln K = 2.08), eight units around Xmn1
Xmn2a n2 nb ns vss sg13_lv_nmos w=16u l=1u
Xmn2b n2 nb ns vss sg13_lv_nmos w=16u l=1u
Xmn2c n2 nb ns vss sg13_lv_nmos w=16u l=1u
Xmn2d n2 nb ns vss sg13_lv_nmos w=16u l=1u
Xmn2e n2 nb ns vss sg13_lv_nmos w=16u l=1u
Xmn2f n2 nb ns vss sg13_lv_nmos w=16u l=1u
Xmn2g n2 nb ns vss sg13_lv_nmos w=16u l=1u
Xmn2h n2 nb ns vss sg13_lv_nmos w=16u l=1u
* 40 kOhm sets 1.76 uA at typ, which holds the gain above 13 at ss, 1.08 V, 105 C with the
* integrator and wire loads on C_RES. Four equal segments of 19.55 um: the 0.8 um taken off the
* body makes up for the six extra 70 Ohm heads, so the total stays that of one 79 um bar.
Xres1 ns res1 vss rppd w=0.5u l=19.55u
Xres2 res1 res2 vss rppd w=0.5u l=19.55u
Xres3 res2 res3 vss rppd w=0.5u l=19.55u
Xres4 res3 vss vss rppd w=0.5u l=19.55u
Xmp1 nb pg vdd vdd sg13_lv_pmos w=1.4u l=2.8u    ; strong inversion, 4 um2 for the mirror
Xmp2 pg pg vdd vdd sg13_lv_pmos w=1.4u l=2.8u

* V_B branch, twice the core current
Xmp3a vbp pg vdd vdd sg13_lv_pmos w=1.4u l=2.8u
Xmp3b vbp pg vdd vdd sg13_lv_pmos w=1.4u l=2.8u
* 20 units of 0.6 um (12 um in all), the unit of the amplifier tail: moderate inversion,
* its gm sets the settling of C_B
Xmn3_1 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_2 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_3 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_4 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_5 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_6 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_7 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_8 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_9 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_10 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_11 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_12 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_13 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_14 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_15 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_16 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_17 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_18 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_19 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u
Xmn3_20 vbp vbp vss vss sg13_lv_nmos w=0.6u l=4u

* enable
* The series switch blocks the subthreshold current of the long K-times device, about 1.4 uA
* at fast and 105 C, while pg is held at vdd.
Xoff pg en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xmn2en pg en n2 vss sg13_lv_nmos w=1u l=0.13u    ; minimum length for the lowest leakage

* core start-up: inject into nb while the mirror carries no current
Xcs stc pg vdd vdd sg13_lv_pmos w=1.4u l=2.8u    ; copy of the mirror
Xcw stc en vss vss sg13_lv_nmos w=0.15u l=30u    ; about 0.6 uA: the kick stops near half the core current at slow
Xcoff stc en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
Xkick nb stc vdd vdd sg13_lv_pmos w=1u l=0.5u    ; several uA into nb

* fast charge of C_B: a follower lifts vbp until it nears V_B
* The pull-up is a quarter of the core current and the sense four diode units, so the follower lets go
* where the sense carries 1.6 times the pull-up, about 0.5 nUT below V_B at every corner.
Xvs stv vbp vss vss sg13_lv_nmos w=2.4u l=4u ng=4    ; four 0.6 um fingers, the V_B diode unit
Xvw stv pg vdd vdd sg13_lv_pmos w=0.7u l=5.6u    ; mirror copy at a quarter, about 0.44 uA at typ
Xvoff stv en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
Xfast vdd stv vbp vss sg13_lv_nmos w=1u l=0.13u    ; tens of uA into C_B

* hold switch
Xhn vbp hold vb vss sg13_lv_nmos w=1u l=0.13u    ; about 6 kOhm at slow, against a diode 1/gm of 21 kOhm
Xhp vbp hold_b vb vdd sg13_lv_pmos w=1u l=0.13u    ; as wide as Xhn, so its overlap charge cancels at opening
Xcb vb vss cap_cmim w=36.5u l=36.5u    ; 2.0 pF
.ends ra_bias

* CLOCK-LOSS DETECTOR
.subckt ra_clock_loss clk dead vdd vss
Xi1 clk c1 vdd vss ra_inv wn=0.15u wp=0.3u    ; small: it switches on every clock edge

* clock stuck high
Xhw hs vss vdd vdd sg13_lv_pmos w=0.15u l=80u    ; about 70 nA with a static gate, so no clock energy
Xhs th c1 hs vdd sg13_lv_pmos w=0.15u l=0.13u
Xhr th c1 vss vss sg13_lv_nmos w=0.3u l=0.13u
Xhc th vss cap_cmim w=8.5u l=8.5u    ; 110 fF: trips after 0.7 to 1.3 us
Xhk th thb vdd vdd sg13_lv_pmos w=0.15u l=1u    ; keeper, weaker than the reset
Xhi th thb vdd vss ra_inv

* clock stuck low
* Gated by clk itself, because a second buffer switching on every edge cost about 0.05 pJ a conversion.
Xlw ls vss vdd vdd sg13_lv_pmos w=0.15u l=80u
Xls tl clk ls vdd sg13_lv_pmos w=0.15u l=0.13u
Xlr tl clk vss vss sg13_lv_nmos w=0.3u l=0.13u
Xlc tl vss cap_cmim w=8.5u l=8.5u
Xlk tl tlb vdd vdd sg13_lv_pmos w=0.15u l=1u
Xli tl tlb vdd vss ra_inv

Xdead thb tlb dead vdd vss ra_nand
.ends ra_clock_loss

* TOP
.subckt ra_core inp inn resp resn vcmt clk amp_en res_rst bias_en bias_hold lost_clear clock_lost vdd vss
Xloss clk dead vdd vss ra_clock_loss

* trip latch
* Set-dominant: lost_clear cannot release it while the detector still sees a dead clock.
Xls dead held lost_n vdd vss ra_nor
Xlr lost_clear lost_n held vdd vss ra_nor
Xlb lost_n lost vdd vss ra_inv
Xlo lost_n clock_lost vdd vss ra_inv
Xdl1 lost lost_b vdd vss ra_inv
Xdl2 lost_b lost_late vdd vss ra_inv

Xai amp_en amp_n vdd vss ra_inv
Xag amp_n lost amp_on vdd vss ra_nor
Xab amp_on amp_on_b vdd vss ra_inv

Xri res_rst rst_n vdd vss ra_inv
Xrb rst_n clamp vdd vss ra_inv

Xhi bias_hold hold_n vdd vss ra_inv
Xhg hold_n lost hold_on vdd vss ra_nor
Xhb hold_on hold_on_b vdd vss ra_inv

Xbi bias_en ben_n vdd vss ra_inv
Xbg ben_n lost_late bias_on vdd vss ra_nor
Xbb bias_on bias_on_b vdd vss ra_inv

Xamp inp inn resp resn vcmt vb amp_on amp_on_b clamp lost vdd vss ra_amp
Xbias vb bias_on bias_on_b hold_on hold_on_b vdd vss ra_bias
.ends ra_core
