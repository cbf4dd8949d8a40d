* test case of merge_fingers.py: a pair with a tail resistor and a MIM
.subckt pair vdd vss gp gn d1 d2
XM1 d1 gp tail vss sky130_fd_pr__nfet_01v8 L=2 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 d2 gn tail vss sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 mult=1 m=1
XR1 tail vss vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
XC1 d1 d2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
