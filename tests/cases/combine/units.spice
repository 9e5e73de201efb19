* four units of one mirror leg, one drawn with drain and source the other way, a shorted dummy, a gate-load dummy
.subckt pair vdd vss bias out
X0 out bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=2u pre_layout=0
X1 out bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.6p ps=3.2u w=1u l=2u pre_layout=0
X2 vss bias out vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=2u pre_layout=0
X3 out bias vss vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=2u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=2u pre_layout=0
X5 vss bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=2u pre_layout=0
X6 bias bias vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=4u pre_layout=0
X7 out vdd r1 rppd l=10u w=0.5u b=0
C0 out vss 1.5f
.ends
