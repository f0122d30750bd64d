* MIM parser sample
.subckt sample a b
XC1 a b cap_cmim w=70u l=70u m=4
XC2 a b cap_cmim
+ w=10u l=20u
XC3 a b cap_cmim l=5e-6 w=5e-6 ; 25 um^2
XM1 a b b b sg13_hv_nmos w=10u l=10u m=3
.ends sample
