.subckt sampler vin track boot vdd vss

* TRACK BUFFER
xbuffer1n hold track vss vss sg13_lv_nmos w=0.3u l=0.13u
xbuffer1p hold track vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xbuffer2n start hold vss vss sg13_lv_nmos w=0.3u l=0.13u
xbuffer2p start hold vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* BOOST CAPACITOR
* About ten times the boot load (18 switch gates, the route and own junctions), so boot sits about 0.9 vdd above vin.
xboost top bottom cap_cmim w=16.3u l=16.3u

* RECHARGE WHILE TRACK IS LOW
xcharge top boot vdd top sg13_lv_pmos w=0.5u l=0.13u ; refills the boost capacitor well within the hold phase
xbottom bottom clamp vss vss sg13_lv_nmos w=2u l=0.13u ; carries the charge that boot draws while the clamp holds

* BOOT ON
xconnect boot gate top top sg13_lv_pmos w=1u l=0.13u ; a wider device drags the bottom plate below vss as boot rises
xgatepull top boot gate top sg13_lv_pmos w=0.15u l=0.3u ; weak, so it loses to xstart at the track edge
xstart gate start bottom vss sg13_lv_nmos w=0.6u l=0.13u ; wins against xgatepull at slow and vin = 1 V
xfollow gate boot bottom vss sg13_lv_nmos w=0.3u l=0.13u
xinput vin boot bottom vss sg13_lv_nmos w=1u l=0.13u

* BOOT OFF
* The cascode holds the pull-down's drain below vdd while boot is at vin + vdd.
xcascode boot vdd discharge vss sg13_lv_nmos w=1u l=0.13u ; boot falls in about 1 ns
xdischarge discharge hold vss vss sg13_lv_nmos w=1u l=0.13u

* BOTTOM-PLATE CLAMP
* The clamp is released only once boot is up, because the cascode source follows boot to vdd - Vt.
* Released any earlier, the bottom plate floats while boot draws its charge and dives below vss.
xclampn clamp discharge vss vss sg13_lv_nmos w=0.3u l=0.13u
xclampp clamp discharge vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* BOOT ROUTE TO THE ARRAY
xroute boot vss cparasitic c=15f

.ends sampler
