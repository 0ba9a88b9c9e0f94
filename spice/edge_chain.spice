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
* Gate loads of 2.4 um fingers with cap_cmim beside them. The quarter load on e0 to e4 makes a chain unit
* 1.25 unit delays. A replica output carries stand-ins for the shifter inputs that twelve taps would see
* beyond the ck shifter's own, and where no stage follows (e4, a0, a1, b1, a3, b3) a held load stands in for
* the next unit's input, so that no dummy stage switches on vring. NMOS gates alone ran slow against the
* ring at the fast corner and MIM alone at the slow corner (MIM is 10% high there), hence the blend. The
* sizes were trimmed on the drawn and extracted chain and ring at tt, with the converter's clock, so that the
* four ck outputs sit on their quarters. The schematic's wire estimates are not exact, so this netlist
* run alone reads a little off the quarters.
xload_e0 vss e0 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=32 ad=14.592p as=15.312p pd=88.96u ps=94.36u
xload_e1 vss e1 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=32 ad=14.592p as=15.312p pd=88.96u ps=94.36u
xload_e2 vss e2 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=32 ad=14.592p as=15.312p pd=88.96u ps=94.36u
xload_e3 vss e3 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=32 ad=14.592p as=15.312p pd=88.96u ps=94.36u
xload_e4 vss e4 vss vss sg13_lv_nmos w=91.2u l=0.13u ng=38 ad=17.328p as=18.048p pd=105.64u ps=111.04u
xload_a0 vss a0 vss vss sg13_lv_nmos w=81.6u l=0.13u ng=34 ad=15.504p as=16.224p pd=94.52u ps=99.92u
xload_b0 vss b0 vss vss sg13_lv_nmos w=40.8u l=0.13u ng=17 ad=8.112p as=8.112p pd=49.96u ps=49.96u
xload_a1 vss a1 vss vss sg13_lv_nmos w=81.6u l=0.13u ng=34 ad=15.504p as=16.224p pd=94.52u ps=99.92u
xload_b1 vss b1 vss vss sg13_lv_nmos w=81.6u l=0.13u ng=34 ad=15.504p as=16.224p pd=94.52u ps=99.92u
xload_a2 vss a2 vss vss sg13_lv_nmos w=40.8u l=0.13u ng=17 ad=8.112p as=8.112p pd=49.96u ps=49.96u
xload_b2 vss b2 vss vss sg13_lv_nmos w=40.8u l=0.13u ng=17 ad=8.112p as=8.112p pd=49.96u ps=49.96u
xload_a3 vss a3 vss vss sg13_lv_nmos w=81.6u l=0.13u ng=34 ad=15.504p as=16.224p pd=94.52u ps=99.92u
xload_b3 vss b3 vss vss sg13_lv_nmos w=81.6u l=0.13u ng=34 ad=15.504p as=16.224p pd=94.52u ps=99.92u
xload_x4 vss x4 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=32 ad=14.592p as=15.312p pd=88.96u ps=94.36u
xmim_e0 e0 vss cap_cmim w=2.04u l=2.04u
xmim_e1 e1 vss cap_cmim w=2.04u l=2.04u
xmim_e2 e2 vss cap_cmim w=2.04u l=2.04u
xmim_e3 e3 vss cap_cmim w=2.04u l=2.04u
xmim_e4 e4 vss cap_cmim w=2.04u l=2.04u
xmim_a0 a0 vss cap_cmim w=4.62u l=4.62u
xmim_b0 b0 vss cap_cmim w=4.62u l=4.62u
xmim_a1 a1 vss cap_cmim w=4.62u l=4.62u
xmim_b1 b1 vss cap_cmim w=4.62u l=4.62u
xmim_a2 a2 vss cap_cmim w=4.62u l=4.62u
xmim_b2 b2 vss cap_cmim w=4.62u l=4.62u
xmim_a3 a3 vss cap_cmim w=4.62u l=4.62u
xmim_b3 b3 vss cap_cmim w=4.62u l=4.62u
xmim_x4 x4 vss cap_cmim w=7.33u l=7.33u

* estimated wire loads
* Each node's total from the drawn chain's extraction (make pex): the Metal3 tracks run the length of the
* twelve interleaved passes, so they weigh as much as a quarter load.
cwire_e0 e0 vss 111f
cwire_e1 e1 vss 96f
cwire_e2 e2 vss 100f
cwire_e3 e3 vss 112f
cwire_e4 e4 vss 96f
cwire_a0 a0 vss 72f
cwire_b0 b0 vss 81f
cwire_a1 a1 vss 67f
cwire_b1 b1 vss 60f
cwire_a2 a2 vss 90f
cwire_b2 b2 vss 78f
cwire_a3 a3 vss 69f
cwire_b3 b3 vss 66f
cwire_x4 x4 vss 82f

* The slow corner finds no operating point for the chain with the ring and shifters, so the clk-low state is given.
.nodeset v(e0)=0.8 v(e1)=0 v(e2)=0.8 v(e3)=0 v(e4)=0.8 v(a0)=0 v(b0)=0.8 v(a2)=0 v(b2)=0.8 v(x4)=0 v(a1)=0 v(b1)=0.8 v(a3)=0 v(b3)=0.8

.ends edge_chain
