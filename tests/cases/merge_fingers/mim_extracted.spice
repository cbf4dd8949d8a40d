* test case of merge_fingers.py: Magic's flat netlist of the same arrays, ABAB over BABA with a dummy at each end
.subckt coupling
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X1 gp inp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X2 gn inn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X3 gp inp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X4 gn inn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X6 vss vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X7 gn inn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X8 gp inp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X9 gn inn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X10 gp inp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X11 vss vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X12 gp vss gn vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
C0 gp vss 12.5f
C1 gn vss 12.4f
C2 gp inp 80f
.ends
