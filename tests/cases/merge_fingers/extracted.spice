* test case of merge_fingers.py: Magic's flat netlist of the same pair
.subckt pair
X0 d1 gp tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X1 tail gp d1 vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=5 as=1.45 ps=10.29 w=10 l=2
X2 d2 gn tail vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=0.7 ps=7 w=10 l=2
X3 tail tail tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=90 ps=700 w=10 l=2
X4 vss tail vss sky130_fd_pr__res_high_po_0p69 l=20.05
X5 vss vss vss sky130_fd_pr__res_high_po_0p69 l=20.05
X6 d1 d2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 d1 d2 1.5f
C1 tail vss 3.25f
C2 gp gn 0.2f
.ends
