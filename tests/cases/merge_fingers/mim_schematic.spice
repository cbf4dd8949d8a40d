* test case of merge_fingers.py: two interleaved MIM arrays and a switch
.subckt coupling vss gp gn inp inn
XC1 gp inp sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
XC2 gn inn sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=4 m=4
XM3 gp vss gn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 mult=1 m=1
.ends
