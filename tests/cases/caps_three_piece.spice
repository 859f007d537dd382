* BL split into three pieces by resistance extraction, with a net whose name starts with BL
.subckt column BL BLB WL VDD VSS
R0 BL BL__1 12.5
R1 BL__1 BL__2 12.5
C0 BL VSS 1.25f
C1 BL__1 VDD 0.5f
C2 BL__2 WL 2.5e-16
C3 BL BL__2 0.75f
C4 BL__1 BLB__1 0.125f
C5 BLB VSS 4f
C6 BLX VSS 8f
C7 BLB__1 BL__2
+ 0.0625f
R2 BLB BLB__1 12.5
.ends column
