* behavioural stand-in for the sense amplifier, for tests of the offset search only: it compares DL - DLB with
* one threshold while DOUT is low and another while DOUT is high, takes the decision at SAE's rise and holds it
* on DOUT until the next rise. The thresholds are set by the test as LOW_UV and HIGH_UV.
.subckt sense_amp DL DLB SAE DOUT VDD VSS
bdecide decide VSS v = v(VDD) / 2 * (1 + tanh((v(DL) - v(DLB) - (LOW_UV + (HIGH_UV - LOW_UV) * v(DOUT) / v(VDD)) * 1e-6) / 10e-6))

* master follows the decision while SAE is low, the slave follows the master while SAE is high
smaster decide master VSS SAE follow_low
cmaster master VSS 10f
bcopy copy VSS v = v(master)
sslave copy slave SAE VSS follow_high
cslave slave VSS 10f
bout DOUT VSS v = v(slave)
.model follow_low sw vt=-0.6 vh=0.05 ron=100 roff=1e12
.model follow_high sw vt=0.6 vh=0.05 ron=100 roff=1e12
.ends sense_amp
