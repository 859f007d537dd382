* a capacitor whose value is not a number
.subckt column BL BLB VSS
C0 BL VSS 1.25f
C1 BL BLB onefemto
.ends column
