* ============================================================================
* middlebrook_loop.sp  known loop for the loop-gain probe convention
* ============================================================================
* A transconductor of 1 mS into 10k || 1 nF, closed through 10k || 0.3 nF, has
* T = 1 mS / (2/10k + s 1.3 nF): 5 at low frequency, crossing one near 120 kHz.
.param vinj=1 iinj=0
G1 d 0 l 0 1m
Rd d 0 10k
Cd d 0 1n
Rl l 0 10k
Cl l 0 0.3n
Vamd d m1 0
Vinj m2 m1 dc 0 ac {vinj}
Iinj 0 m1 dc 0 ac {iinj}
Vaml m2 l 0
.control
ac dec 10 1k 1e8
wrdata stab_case_v.txt v(m1) v(m2)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 10 1k 1e8
wrdata stab_case_i.txt i(vamd) i(vaml)
.endc
.end
