* grey-ring ring supply buffer

* decap unit, about 5.0 pF at 0.8 V
* A 22 um square of cap_cmim (0.73 pF) is placed over an inverted PMOS of 352 um2 (4.3 pF) with its gate on
* vss and source, drain and well on vring, so a unit takes about 24 um x 24 um (580 um2). The PMOS leaks
* about 25 nA a unit at the fast corner, a fifth of what an lv NMOS of the same area leaks. Its channel RC,
* which the quasi-static model does not show, is about 0.1 ns by hand estimate for the 2 um length.
.subckt ring_decap vring vss
xmim vring vss cap_cmim w=22u l=22u
xmos vring vss vring vring sg13_lv_pmos w=176u l=2u ng=16 ad=29.92p as=33.66p pd=181.4u ps=204.1u
.ends ring_decap

.subckt ring_buffer vin vring ibias vdd vss

* bias, 10 uA in and 40 uA to the tail
* The tail current sets the input pair's gm, and with it the loop's crossover against the decap.
xbias ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xtail tail ibias vss vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.36p as=2.04p pd=9.36u ps=14.04u

* input pair
* Weak inversion for the most gm per uA of tail current and the least noise. Short enough that the pair's
* own output resistance keeps the OTA's gain near 10, and narrow because the vin side's gate-drain
* capacitance, seen through the sense pad's 10 kOhm, loads the pass gate.
xinp mirror sense tail vss sg13_lv_nmos w=48u l=0.7u ng=6 ad=8.16p as=10.88p pd=50.04u ps=66.72u
xinn gate vin tail vss sg13_lv_nmos w=48u l=0.7u ng=6 ad=8.16p as=10.88p pd=50.04u ps=66.72u

* mirror load
* Sized so that the OTA balances at about the pass gate voltage of the running ring and chain. At 16u the
* OTA had to pull the gate 90 mV below its balance at ff, 125 C, 1.08 V, which put the gate-side input
* device in triode, halved the OTA's gain and moved vring by 5.4 mV between 1.08 and 1.32 V.
xloadm mirror mirror vdd vdd sg13_lv_pmos w=10u l=0.3u ng=8 ad=1.7p as=2.125p pd=12.72u ps=15.9u
xloado gate mirror vdd vdd sg13_lv_pmos w=10u l=0.3u ng=8 ad=1.7p as=2.125p pd=12.72u ps=15.9u

* output resistance
* About 230 kOhm across the OTA's outputs, in parallel with the devices' own, sets the gain near 10 (20 dB),
* which puts the OTA's pole at the pass gate twice above the crossover. It carries no current when the OTA is
* balanced.
xload gate mirror vss rppd w=0.5u l=450u

* input filter, about 2 pF
* vin holds the far end of the vin device's gate-drain capacitance, which behind the 10 kOhm pad would
* otherwise act as a Miller capacitor on the pass gate. With the pad it puts a pole of 5 to 7 MHz on the input.
xfilter vin vss cap_cmim w=37u l=37u

* pass device
* Weak inversion up to the fast corner current for the most gm per uA, and 0.23 V of dropout at 1.08 V.
* Its gate capacitance sets the OTA's pole, so it is no wider than that needs.
xpass vring gate vdd vdd sg13_lv_pmos w=80u l=0.2u ng=40 ad=13.6p as=14.3p pd=96u ps=100u

* bleed
* About 8 uA keeps the pass device conducting while the ring is stopped, which holds vring within about 15 mV
* of vin then.
xbleed vring ibias vss vss sg13_lv_nmos w=1.6u l=2u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u

* feedback tap
* The OTA sees vring through a short kit resistor, so that a testbench can open the loop at sense.
xsense vring sense vss rppd w=1u l=1u

* decap, 40 units, 200 pF and about 23000 um2
* vring is the loop's dominant pole. With 30 and with 60 units the loop bench read more than 60 degrees at
* slow and fast, ring running and stopped.
xdecap1 vring vss ring_decap
xdecap2 vring vss ring_decap
xdecap3 vring vss ring_decap
xdecap4 vring vss ring_decap
xdecap5 vring vss ring_decap
xdecap6 vring vss ring_decap
xdecap7 vring vss ring_decap
xdecap8 vring vss ring_decap
xdecap9 vring vss ring_decap
xdecap10 vring vss ring_decap
xdecap11 vring vss ring_decap
xdecap12 vring vss ring_decap
xdecap13 vring vss ring_decap
xdecap14 vring vss ring_decap
xdecap15 vring vss ring_decap
xdecap16 vring vss ring_decap
xdecap17 vring vss ring_decap
xdecap18 vring vss ring_decap
xdecap19 vring vss ring_decap
xdecap20 vring vss ring_decap
xdecap21 vring vss ring_decap
xdecap22 vring vss ring_decap
xdecap23 vring vss ring_decap
xdecap24 vring vss ring_decap
xdecap25 vring vss ring_decap
xdecap26 vring vss ring_decap
xdecap27 vring vss ring_decap
xdecap28 vring vss ring_decap
xdecap29 vring vss ring_decap
xdecap30 vring vss ring_decap
xdecap31 vring vss ring_decap
xdecap32 vring vss ring_decap
xdecap33 vring vss ring_decap
xdecap34 vring vss ring_decap
xdecap35 vring vss ring_decap
xdecap36 vring vss ring_decap
xdecap37 vring vss ring_decap
xdecap38 vring vss ring_decap
xdecap39 vring vss ring_decap
xdecap40 vring vss ring_decap

* estimated wire loads
* The pass gate runs along the 80 um device, and vring across the decap array out to the ring and the chain.
cwire_gate gate vss 10f
cwire_mirror mirror vss 5f
cwire_tail tail vss 3f
cwire_sense sense vss 2f
cwire_vring vring vss 60f

.ends ring_buffer
