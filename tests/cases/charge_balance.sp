* Ideal switched-capacitor integrator of the tuning loop, both sides, for the charge-balance check
* C1 samples its side against V_cm in phase 1 and gives its charge to the summing node in phase 2,
* while the N*I_R injections run through the whole period.
vcm cm 0 0.5
vside1 side1 0 {VSIDE1}
vside2 side2 0 {VSIDE2}
vphase1 phase1 0 pulse(0 1 2n 0.1n 0.1n 75n 160n)
vphase2 phase2 0 pulse(0 1 82n 0.1n 0.1n 75n 160n)
.model switch sw vt=0.5 vh=0 ron=10 roff=1e14

s1a side1 top1 phase1 0 switch
s1b bottom1 cm phase1 0 switch
s1c top1 sum1 phase2 0 switch
s1d bottom1 cm phase2 0 switch
c1 top1 bottom1 {C1}
iinject1 0 sum1 {INJECT1}
eamp1 out1 0 cm sum1 1e6
cint1 sum1 out1 2p

s2a side2 top2 phase1 0 switch
s2b bottom2 cm phase1 0 switch
s2c top2 sum2 phase2 0 switch
s2d bottom2 cm phase2 0 switch
c2 top2 bottom2 {C1}
iinject2 0 sum2 {INJECT2}
eamp2 out2 0 cm sum2 1e6
cint2 sum2 out2 2p

.ic v(sum1)=0.5 v(out1)=0.5 v(sum2)=0.5 v(out2)=0.5 v(top1)=0.5 v(bottom1)=0.5 v(top2)=0.5 v(bottom2)=0.5
.control
set num_threads=1
tran 0.1n 1.44u 0 0.5n uic
meas tran first1 find v(out1) at=479n
meas tran last1 find v(out1) at=1439n
meas tran first2 find v(out2) at=479n
meas tran last2 find v(out2) at=1439n
.endc
.end
