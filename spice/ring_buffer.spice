* grey-ring ring supply buffer

.subckt ring_buffer vin vring ibias vdd vss

* bias, 10 uA in and 20 uA to the tail
xbias ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtail tail ibias vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u

* input pair
* Long and wide to sit near weak inversion, because the lv NMOS gives little gain at the 0.3 V drain swing left here.
xinp mirror sense tail vss sg13_lv_nmos w=32u l=4u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50u
xinn gate vin tail vss sg13_lv_nmos w=32u l=4u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50u

* mirror load
* Wide for a low gate voltage, which keeps the input pair saturated at 0.85 V input, 1.08 V and -40 C.
xloadm mirror mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50u
xloado gate mirror vdd vdd sg13_lv_pmos w=32u l=1u ng=4 ad=5.44p as=8.16p pd=33.36u ps=50u

* pass device
* Weak inversion up to the fast corner current, for the most gm per uA against the ring's conductance,
* and 0.23 V of dropout at 1.08 V.
xpass vring gate vdd vdd sg13_lv_pmos w=80u l=0.2u ng=40 ad=13.6p as=14.3p pd=96u ps=100u

* bleed
* About 8 uA, 0.8 of the bias current, keeps the pass device conducting and the loop stable while the ring is stopped.
xbleed vring ibias vss vss sg13_lv_nmos w=1.6u l=2u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u

* feedback tap
* The OTA sees vring through a short kit resistor, so that a testbench can open the loop at sense.
xsense vring sense vss rppd w=1u l=1u

* compensation
* Miller capacitor from the pass gate to vring, about 2 pF. The 9 kOhm resistor sits well above 1/gm of the
* pass device at every load, so its zero stays in the left half plane and adds phase near crossover.
xcomp gate zero cap_cmim w=36u l=36u
xzero zero vring vss rppd w=0.5u l=18u

* decoupling
* About 1 pF only. A larger decap lowers the output pole and costs phase margin with the stopped ring.
xdecap vring vss cap_cmim w=26u l=26u

* estimated wire loads
* The pass gate runs along the 80 um device and vring out to the ring and the chain.
cwire_gate gate vss 10f
cwire_mirror mirror vss 3f
cwire_tail tail vss 2f
cwire_sense sense vss 2f
cwire_vring vring vss 20f

.ends ring_buffer
