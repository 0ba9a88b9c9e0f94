* grey-ring input mux between the sense pin and the tester force pad

.subckt input_mux vsense vforce test vin vdd vss

* select inverter, minimum size
xselectp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xselectn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sense gate, on while test is low
* The PMOS carries the signal at the slow corner, where the NMOS has only about 0.23 V of gate drive. Both
* only charge the OTA gate and its 2 pF input filter, where the pad's 10 kOhm sets the time constant.
xsensep vsense test vin vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsensen vsense testb vin vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* force gate, on while test is high, sized as the sense gate
xforcep vforce testb vin vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xforcen vforce test vin vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire load estimates
cwire_vin vin vss 2f
cwire_testb testb vss 1f

.ends input_mux
