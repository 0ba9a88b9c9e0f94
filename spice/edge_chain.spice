* grey-ring edge-shift chain

* twelve ring units in parallel, each its own device pair
* The kit draws a length mismatch once per device, whatever its finger count, so a unit written as
* fingers of one device would not average. Twelve separate pairs cut each stage's sigma by about 3.5.
.subckt chain_unit in out vring vss
xp1 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn1 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp2 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn2 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp3 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn3 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp4 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn4 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp5 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn5 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp6 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn6 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp7 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn7 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp8 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn8 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp9 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn9 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp10 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn10 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp11 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn11 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
xp12 out in vring vring sg13_lv_pmos w=2.25u l=0.13u ng=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u
xn12 out in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends chain_unit

.subckt edge_chain clk vring a0 a1 a2 a3 b0 b1 b2 b3 vss

* Every stage is twelve ring units. Edges in unit delays after e0 falls, with the later input of each pair
* setting its ck edge:
*   ck0  a0 = R(e0)  b0 = R(e1)              2.25
*   ck1  a1 = R(b0)  b1 = R(a2)              4.50
*   ck2  a2 = R(e2)  b2 = R(e3)              4.75
*   ck3  a3 = R(b2)  b3 = R(x4), x4 = R(e4)  7.00
* Chain units (e1 to e4) are 1.25 unit delays and replicas R are one. The extra replica on ck1 and ck3 makes
* every a input rise and every b input fall, so all four shifters make the same transition.

* clock input and chain units
* The input's PMOS is held off by the 1.2 V clk.
xinput clk e0 vring vss chain_unit
xchain1 e0 e1 vring vss chain_unit
xchain2 e1 e2 vring vss chain_unit
xchain3 e2 e3 vring vss chain_unit
xchain4 e3 e4 vring vss chain_unit

* replicas
xreplica_a0 e0 a0 vring vss chain_unit
xreplica_b0 e1 b0 vring vss chain_unit
xreplica_a2 e2 a2 vring vss chain_unit
xreplica_b2 e3 b2 vring vss chain_unit
xreplica_x4 e4 x4 vring vss chain_unit
xreplica_a1 b0 a1 vring vss chain_unit
xreplica_b1 a2 b1 vring vss chain_unit
xreplica_a3 b2 a3 vring vss chain_unit
xreplica_b3 x4 b3 vring vss chain_unit

* node loads
* Gate loads in 2.4 um fingers, NMOS with every terminal on vss and PMOS with every terminal on vring, as a
* ring tap is loaded by the next unit and the shifter inputs. The quarter load on e0 to e4 makes a chain unit
* 1.25 unit delays. A replica output carries stand-ins for the shifter inputs that twelve taps would see
* beyond the ck shifter's own, and where no stage follows (e4, a0, a1, b1, a3, b3) a held load stands in for
* the next unit's input, so that no dummy stage switches on vring. No MIM is used, because its corner runs
* against the gates' and moved the chain against the ring by about 0.07 unit on bank 3. The sizes were
* trimmed on the drawn chain in the mismatch deck at tt so that the four ck edges sit on their quarters of
* the ring's own phase.
xload_n_e0 vss e0 vss vss sg13_lv_nmos w=45.6u l=0.13u ng=19 ad=9.024p as=9.024p pd=55.52u ps=55.52u
xload_n_e1 vss e1 vss vss sg13_lv_nmos w=45.6u l=0.13u ng=19 ad=9.024p as=9.024p pd=55.52u ps=55.52u
xload_n_e2 vss e2 vss vss sg13_lv_nmos w=45.6u l=0.13u ng=19 ad=9.024p as=9.024p pd=55.52u ps=55.52u
xload_n_e3 vss e3 vss vss sg13_lv_nmos w=45.6u l=0.13u ng=19 ad=9.024p as=9.024p pd=55.52u ps=55.52u
xload_n_e4 vss e4 vss vss sg13_lv_nmos w=52.8u l=0.13u ng=22 ad=10.03p as=10.75p pd=61.16u ps=66.56u
xload_n_a0 vss a0 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=24 ad=10.94p as=11.66p pd=66.72u ps=72.12u
xload_n_b0 vss b0 vss vss sg13_lv_nmos w=36.0u l=0.13u ng=15 ad=7.2p as=7.2p pd=44.4u ps=44.4u
xload_n_a1 vss a1 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=24 ad=10.94p as=11.66p pd=66.72u ps=72.12u
xload_n_b1 vss b1 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=24 ad=10.94p as=11.66p pd=66.72u ps=72.12u
xload_n_a2 vss a2 vss vss sg13_lv_nmos w=36.0u l=0.13u ng=15 ad=7.2p as=7.2p pd=44.4u ps=44.4u
xload_n_b2 vss b2 vss vss sg13_lv_nmos w=36.0u l=0.13u ng=15 ad=7.2p as=7.2p pd=44.4u ps=44.4u
xload_n_a3 vss a3 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=24 ad=10.94p as=11.66p pd=66.72u ps=72.12u
xload_n_b3 vss b3 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=24 ad=10.94p as=11.66p pd=66.72u ps=72.12u
xload_n_x4 vss x4 vss vss sg13_lv_nmos w=74.4u l=0.13u ng=31 ad=14.5p as=14.5p pd=88.88u ps=88.88u
xload_p_e0 vring e0 vring vring sg13_lv_pmos w=52.8u l=0.13u ng=22 ad=10.03p as=10.75p pd=61.16u ps=66.56u
xload_p_e1 vring e1 vring vring sg13_lv_pmos w=52.8u l=0.13u ng=22 ad=10.03p as=10.75p pd=61.16u ps=66.56u
xload_p_e2 vring e2 vring vring sg13_lv_pmos w=52.8u l=0.13u ng=22 ad=10.03p as=10.75p pd=61.16u ps=66.56u
xload_p_e3 vring e3 vring vring sg13_lv_pmos w=52.8u l=0.13u ng=22 ad=10.03p as=10.75p pd=61.16u ps=66.56u
xload_p_e4 vring e4 vring vring sg13_lv_pmos w=62.4u l=0.13u ng=26 ad=11.86p as=12.58p pd=72.28u ps=77.68u
xload_p_a0 vring a0 vring vring sg13_lv_pmos w=69.6u l=0.13u ng=29 ad=13.58p as=13.58p pd=83.32u ps=83.32u
xload_p_b0 vring b0 vring vring sg13_lv_pmos w=40.8u l=0.13u ng=17 ad=8.112p as=8.112p pd=49.96u ps=49.96u
xload_p_a1 vring a1 vring vring sg13_lv_pmos w=69.6u l=0.13u ng=29 ad=13.58p as=13.58p pd=83.32u ps=83.32u
xload_p_b1 vring b1 vring vring sg13_lv_pmos w=69.6u l=0.13u ng=29 ad=13.58p as=13.58p pd=83.32u ps=83.32u
xload_p_a2 vring a2 vring vring sg13_lv_pmos w=40.8u l=0.13u ng=17 ad=8.112p as=8.112p pd=49.96u ps=49.96u
xload_p_b2 vring b2 vring vring sg13_lv_pmos w=40.8u l=0.13u ng=17 ad=8.112p as=8.112p pd=49.96u ps=49.96u
xload_p_a3 vring a3 vring vring sg13_lv_pmos w=69.6u l=0.13u ng=29 ad=13.58p as=13.58p pd=83.32u ps=83.32u
xload_p_b3 vring b3 vring vring sg13_lv_pmos w=69.6u l=0.13u ng=29 ad=13.58p as=13.58p pd=83.32u ps=83.32u
xload_p_x4 vring x4 vring vring sg13_lv_pmos w=86.4u l=0.13u ng=36 ad=16.42p as=17.14p pd=100.1u ps=105.5u

* estimated wire loads
* Each node's total from the drawn chain's extraction (make pex): the Metal3 tracks run the length of the
* twelve interleaved passes, so they weigh as much as a quarter load.
cwire_e0 e0 vss 105f
cwire_e1 e1 vss 90f
cwire_e2 e2 vss 94f
cwire_e3 e3 vss 107f
cwire_e4 e4 vss 89f
cwire_a0 a0 vss 74f
cwire_b0 b0 vss 83f
cwire_a1 a1 vss 68f
cwire_b1 b1 vss 62f
cwire_a2 a2 vss 91f
cwire_b2 b2 vss 78f
cwire_a3 a3 vss 70f
cwire_b3 b3 vss 68f
cwire_x4 x4 vss 86f

* The slow corner finds no operating point for the chain with the ring and shifters, so the clk-low state is given.
.nodeset v(e0)=0.8 v(e1)=0 v(e2)=0.8 v(e3)=0 v(e4)=0.8 v(a0)=0 v(b0)=0.8 v(a2)=0 v(b2)=0.8 v(x4)=0 v(a1)=0 v(b1)=0.8 v(a3)=0 v(b3)=0.8

.ends edge_chain
