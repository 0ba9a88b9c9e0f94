* grey-ring edge-shift chain

.subckt edge_chain clk vring a0 a1 a2 a3 b0 b1 b2 b3 vss

* Every stage is twelve ring units as fingers of one device pair. Edges in unit delays after e0 falls,
* with the later input of each pair setting its ck edge:
*   ck0  a0 = R(e0)  b0 = R(e1)              2.25
*   ck1  a1 = R(b0)  b1 = R(a2)              4.50
*   ck2  a2 = R(e2)  b2 = R(e3)              4.75
*   ck3  a3 = R(b2)  b3 = R(x4), x4 = R(e4)  7.00
* Chain units (e1 to e4) are 1.25 unit delays and replicas R are one. The extra replica on ck1 and ck3 makes
* every a input rise and every b input fall, so all four shifters make the same transition.

* clock input, PMOS held off by the 1.2 V clk
xinput_p e0 clk vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xinput_n e0 clk vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u

* chain units
xchain1_p e1 e0 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xchain1_n e1 e0 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xchain2_p e2 e1 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xchain2_n e2 e1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xchain3_p e3 e2 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xchain3_n e3 e2 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xchain4_p e4 e3 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xchain4_n e4 e3 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u

* replicas
xreplica_a0_p a0 e0 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_a0_n a0 e0 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_b0_p b0 e1 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_b0_n b0 e1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_a2_p a2 e2 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_a2_n a2 e2 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_b2_p b2 e3 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_b2_n b2 e3 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_x4_p x4 e4 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_x4_n x4 e4 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_a1_p a1 b0 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_a1_n a1 b0 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_b1_p b1 a2 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_b1_n b1 a2 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_a3_p a3 b2 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_a3_n a3 b2 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xreplica_b3_p b3 x4 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xreplica_b3_n b3 x4 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u

* next-unit stand-ins where a node drives no stage
xdummy_e4_p dummy_e4 e4 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xdummy_e4_n dummy_e4 e4 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xdummy_a0_p dummy_a0 a0 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xdummy_a0_n dummy_a0 a0 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xdummy_a1_p dummy_a1 a1 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xdummy_a1_n dummy_a1 a1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xdummy_b1_p dummy_b1 b1 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xdummy_b1_n dummy_b1 b1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xdummy_a3_p dummy_a3 a3 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xdummy_a3_n dummy_a3 a3 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u
xdummy_b3_p dummy_b3 b3 vring vring sg13_lv_pmos w=27u l=0.13u ng=12 ad=5.13p as=5.805p pd=31.56u ps=36.66u
xdummy_b3_n dummy_b3 b3 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 ad=3.42p as=3.87p pd=22.56u ps=26.16u

* tap shifter stand-ins on replica outputs
* Twelve taps carry 24 shifter inputs, and the ck shifter supplies twelve of them. The rest is NMOS gate and
* MIM capacitor, and their ratio was chosen across the corners. With NMOS gates alone the replicas ran 4% slow
* against the ring at the fast corner, and with more MIM the chain ran slow at the slow corner (MIM is 10% high there).
xgates_n_a0 vss a0 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_b0 vss b0 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_a1 vss a1 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_b1 vss b1 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_a2 vss a2 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_b2 vss b2 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_a3 vss a3 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_b3 vss b3 vss vss sg13_lv_nmos w=59u l=0.13u ng=24 ad=11.21p as=11.95p pd=68.12u ps=73.64u
xgates_n_x4 vss x4 vss vss sg13_lv_nmos w=80u l=0.13u ng=34 ad=15.2p as=15.91p pd=92.92u ps=98.23u
xmim_a0 a0 vss cap_cmim w=5.55u l=5.55u
xmim_a1 a1 vss cap_cmim w=5.55u l=5.55u
xmim_a2 a2 vss cap_cmim w=5.55u l=5.55u
xmim_a3 a3 vss cap_cmim w=5.55u l=5.55u
xmim_b0 b0 vss cap_cmim w=5.55u l=5.55u
xmim_b1 b1 vss cap_cmim w=5.55u l=5.55u
xmim_b2 b2 vss cap_cmim w=5.55u l=5.55u
xmim_b3 b3 vss cap_cmim w=5.55u l=5.55u
xmim_x4 x4 vss cap_cmim w=7.55u l=7.55u

* quarter loads on the chain nodes
* Trimmed together with the replica loads for ck offsets near zero at tt, ss -40 C and ff 125 C.
xquarter_n_e0 vss e0 vss vss sg13_lv_nmos w=174u l=0.13u ng=72 ad=33.06p as=33.78p pd=201.4u ps=206.8u
xquarter_n_e1 vss e1 vss vss sg13_lv_nmos w=174u l=0.13u ng=72 ad=33.06p as=33.78p pd=201.4u ps=206.8u
xquarter_n_e2 vss e2 vss vss sg13_lv_nmos w=174u l=0.13u ng=72 ad=33.06p as=33.78p pd=201.4u ps=206.8u
xquarter_n_e3 vss e3 vss vss sg13_lv_nmos w=174u l=0.13u ng=72 ad=33.06p as=33.78p pd=201.4u ps=206.8u
xquarter_n_e4 vss e4 vss vss sg13_lv_nmos w=174u l=0.13u ng=72 ad=33.06p as=33.78p pd=201.4u ps=206.8u
xmim_e0 e0 vss cap_cmim w=3.2u l=3.2u
xmim_e1 e1 vss cap_cmim w=3.2u l=3.2u
xmim_e2 e2 vss cap_cmim w=3.2u l=3.2u
xmim_e3 e3 vss cap_cmim w=3.2u l=3.2u
xmim_e4 e4 vss cap_cmim w=3.2u l=3.2u

* estimated wire loads, twelve taps' worth
cwire_e0 e0 vss 24f
cwire_e1 e1 vss 24f
cwire_e2 e2 vss 24f
cwire_e3 e3 vss 24f
cwire_e4 e4 vss 24f
cwire_a0 a0 vss 24f
cwire_b0 b0 vss 24f
cwire_a1 a1 vss 24f
cwire_b1 b1 vss 24f
cwire_a2 a2 vss 24f
cwire_b2 b2 vss 24f
cwire_a3 a3 vss 24f
cwire_b3 b3 vss 24f
cwire_x4 x4 vss 24f

* The slow corner finds no operating point for the chain with the ring and shifters, so the clk-low state is given.
.nodeset v(e0)=0.8 v(e1)=0 v(e2)=0.8 v(e3)=0 v(e4)=0.8 v(a0)=0 v(b0)=0.8 v(a2)=0 v(b2)=0.8 v(x4)=0 v(a1)=0 v(b1)=0.8 v(a3)=0 v(b3)=0.8

.ends edge_chain
