* grey-ring edge-shift chain

.subckt edge_chain clk vring a0 a1 a2 a3 b0 b1 b2 b3 vss

* Every stage is twelve ring units as fingers of one device pair. Chain units (e1 to e4) drive
* twelve taps' load plus a quarter, so 1.25 unit delays. Replicas drive twelve taps' load, so one unit delay.
* Edge map in unit delays after e0 falls (clk rising), with the pair's later input setting the ck edge:
*   ck0  a0 = R(e0)  b0 = R(e1)            edge 2.25
*   ck1  a1 = R(b0)  b1 = R(a2)            edge 4.50
*   ck2  a2 = R(e2)  b2 = R(e3)            edge 4.75
*   ck3  a3 = R(b2)  b3 = R(x4), x4 = R(e4)  edge 7.00
* Modulo one unit the edges sit at 0.25, 0.5, 0.75 and 0. ck1 and ck3 take one replica more than ck0 and ck2,
* so every a input rises and every b input falls, and all four shifters make the same transition.
* Every ck shifter input comes from a replica, because the shifter delay depends on the input edge rate.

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
* Twelve taps carry 24 shifter gates, less the ck shifter's own 4 fingers. A real shifter input loads a tap
* more than its bare gate, so 41u more gate brings a replica to one unit delay at typical.
xgates_a0 vss a0 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_b0 vss b0 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_a1 vss a1 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_b1 vss b1 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_a2 vss a2 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_b2 vss b2 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_a3 vss a3 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_b3 vss b3 vss vss sg13_lv_nmos w=81u l=0.13u ng=40 ad=15.39p as=15.9975p pd=96.2u ps=100.85u
xgates_x4 vss x4 vss vss sg13_lv_nmos w=89u l=0.13u ng=44 ad=16.91p as=17.5168p pd=105.72u ps=110.3655u

* chain node load, sized for 1.25 unit delays at typical 0.80 V
* NMOS gate like the shifter inputs that load the ring, so the ratio follows process and supply.
xquarter_e0 vss e0 vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u
xquarter_e1 vss e1 vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u
xquarter_e2 vss e2 vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u
xquarter_e3 vss e3 vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u
xquarter_e4 vss e4 vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ad=19p as=19.6p pd=119u ps=123.6u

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
