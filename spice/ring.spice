* grey-ring delay ring: NAND start gate and 30 inverters on vring

.subckt ring vring start tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 vss

* start gate, tap0 = NAND(tap30, start)
* Both tap30 devices are wider than an inverter's. The drawn tap0 carries the enable devices' drains and their
* Metal2 spur, about 1 fF more than other taps, and the NMOS also sits on the series start device. With
* 2.25 um and 1.7 um the two intervals after tap30 ran 6% long in the extracted ring. The start NMOS sees
* 1.2 V and is made wide to stay out of the way.
xstart_p_tap tap0 tap30 vring vring sg13_lv_pmos w=2.65u l=0.13u ng=1 ad=0.901p as=0.901p pd=5.98u ps=5.98u
xstart_p_enable tap0 start vring vring sg13_lv_pmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
xstart_n_tap tap0 tap30 stack vss sg13_lv_nmos w=1.9u l=0.13u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u
xstart_n_enable stack start vss vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u

* inverters
* 2.25 um / 1.5 um against a tap load of one shifter's in and the next shifter's inb (about 5 fF together at
* tt) and a 2 fF wire: the ring swings 49 MHz from 0.75 to 0.85 V at the slow corner and runs at 240 MHz at
* the fast corner and 0.85 V. Wider units would add swing only by adding shifter power, which grows with the
* ring rate.
xp1 tap1 tap0 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn1 tap1 tap0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp2 tap2 tap1 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn2 tap2 tap1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp3 tap3 tap2 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn3 tap3 tap2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp4 tap4 tap3 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn4 tap4 tap3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp5 tap5 tap4 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn5 tap5 tap4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp6 tap6 tap5 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn6 tap6 tap5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp7 tap7 tap6 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn7 tap7 tap6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp8 tap8 tap7 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn8 tap8 tap7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp9 tap9 tap8 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn9 tap9 tap8 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp10 tap10 tap9 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn10 tap10 tap9 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp11 tap11 tap10 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn11 tap11 tap10 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp12 tap12 tap11 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn12 tap12 tap11 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp13 tap13 tap12 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn13 tap13 tap12 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp14 tap14 tap13 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn14 tap14 tap13 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp15 tap15 tap14 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn15 tap15 tap14 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp16 tap16 tap15 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn16 tap16 tap15 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp17 tap17 tap16 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn17 tap17 tap16 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp18 tap18 tap17 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn18 tap18 tap17 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp19 tap19 tap18 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn19 tap19 tap18 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp20 tap20 tap19 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn20 tap20 tap19 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp21 tap21 tap20 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn21 tap21 tap20 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp22 tap22 tap21 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn22 tap22 tap21 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp23 tap23 tap22 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn23 tap23 tap22 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp24 tap24 tap23 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn24 tap24 tap23 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp25 tap25 tap24 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn25 tap25 tap24 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp26 tap26 tap25 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn26 tap26 tap25 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp27 tap27 tap26 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn27 tap27 tap26 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp28 tap28 tap27 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn28 tap28 tap27 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp29 tap29 tap28 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn29 tap29 tap28 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp30 tap30 tap29 vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn30 tap30 tap29 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u

* estimated wire loads
* tap0 carries the start gate's extra drain area and tap30 its wider input, so their wires are trimmed
* to give every tap the same load.
cwire0 tap0 vss 1.45f
cwire1 tap1 vss 2f
cwire2 tap2 vss 2f
cwire3 tap3 vss 2f
cwire4 tap4 vss 2f
cwire5 tap5 vss 2f
cwire6 tap6 vss 2f
cwire7 tap7 vss 2f
cwire8 tap8 vss 2f
cwire9 tap9 vss 2f
cwire10 tap10 vss 2f
cwire11 tap11 vss 2f
cwire12 tap12 vss 2f
cwire13 tap13 vss 2f
cwire14 tap14 vss 2f
cwire15 tap15 vss 2f
cwire16 tap16 vss 2f
cwire17 tap17 vss 2f
cwire18 tap18 vss 2f
cwire19 tap19 vss 2f
cwire20 tap20 vss 2f
cwire21 tap21 vss 2f
cwire22 tap22 vss 2f
cwire23 tap23 vss 2f
cwire24 tap24 vss 2f
cwire25 tap25 vss 2f
cwire26 tap26 vss 2f
cwire27 tap27 vss 2f
cwire28 tap28 vss 2f
cwire29 tap29 vss 2f
cwire30 tap30 vss 1.75f

* The cold slow corner finds no operating point from zero, so the stopped pattern is given as a hint.
.nodeset v(tap0)=0.8 v(tap1)=0 v(tap2)=0.8 v(tap3)=0 v(tap4)=0.8 v(tap5)=0 v(tap6)=0.8 v(tap7)=0 v(tap8)=0.8 v(tap9)=0 v(tap10)=0.8 v(tap11)=0 v(tap12)=0.8 v(tap13)=0 v(tap14)=0.8 v(tap15)=0 v(tap16)=0.8 v(tap17)=0 v(tap18)=0.8 v(tap19)=0 v(tap20)=0.8 v(tap21)=0 v(tap22)=0.8 v(tap23)=0 v(tap24)=0.8 v(tap25)=0 v(tap26)=0.8 v(tap27)=0 v(tap28)=0.8 v(tap29)=0 v(tap30)=0.8 v(stack)=0

.ends ring
