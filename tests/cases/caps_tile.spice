* one pass gate on BL0, its storage node held high by an always-on pull-up, and two wiring pieces
.subckt tile BL0 WL0 VDD VSS
X0 q_0_0 WL0 BL0 VSS sg13_lv_nmos w=0.3u l=0.13u
X1 q_0_0 VSS VDD VDD sg13_lv_pmos w=0.3u l=0.13u
R0 BL0 BL0__1 20
C0 BL0 VSS 1f
C1 BL0__1 VDD 0.5f
.ends tile
