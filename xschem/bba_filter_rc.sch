v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
bba_filter_rc.sch   Multiple-feedback low-pass and kickback network
================================================================} -40 -260 0 0 0.4 0.4 {}
C {devices/ipin.sym} -40 0 0 0 {name=p1 lab=xp}
C {devices/ipin.sym} -40 40 0 0 {name=p2 lab=xn}
C {devices/opin.sym} -40 80 0 0 {name=p3 lab=sp}
C {devices/opin.sym} -40 120 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -40 160 0 0 {name=p5 lab=ota_p}
C {devices/iopin.sym} -40 200 0 0 {name=p6 lab=ota_n}
C {devices/iopin.sym} -40 240 0 0 {name=p7 lab=outp}
C {devices/iopin.sym} -40 280 0 0 {name=p8 lab=outn}
C {devices/iopin.sym} -40 320 0 0 {name=p9 lab=vss}
T {Positive half} 240 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R1PA W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l1 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 240 30 0 0 {name=l2 sig_type=std_logic lab=r1p}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 sig_type=std_logic lab=vss}
T {R1 20k, two 10k units} 210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1PB W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l4 sig_type=std_logic lab=r1p}
C {devices/lab_pin.sym} 600 30 0 0 {name=l5 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 580 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R2PA W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l7 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l8 sig_type=std_logic lab=r2pa}
C {devices/lab_pin.sym} 940 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {R2 40k to the opposite
output} 930 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R2PB W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l10 sig_type=std_logic lab=r2pa}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l11 sig_type=std_logic lab=r2pb}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R2PC W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l13 sig_type=std_logic lab=r2pb}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l14 sig_type=std_logic lab=r2pc}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 0 0 0 {name=R2PD W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 -30 0 0 {name=l16 sig_type=std_logic lab=r2pc}
C {devices/lab_pin.sym} 2040 30 0 0 {name=l17 sig_type=std_logic lab=ota_n}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=R3PA W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l19 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l20 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2380 0 0 1 {name=l21 sig_type=std_logic lab=vss}
T {R3 5k, two units in
parallel} 2370 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 0 0 0 {name=R3PB W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 -30 0 0 {name=l22 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 2760 30 0 0 {name=l23 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2740 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 0 0 0 {name=C2P model=cap_mim_m3_1 W=16.51 L=16.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 -30 0 0 {name=l25 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 3120 30 0 0 {name=l26 sig_type=std_logic lab=ota_n}
T {C2 0.55 pF} 3090 50 0 0 0.2 0.2 {}
T {Negative half} 240 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 240 300 0 0 {name=R1NA W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 270 0 0 {name=l27 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 240 330 0 0 {name=l28 sig_type=std_logic lab=r1n}
C {devices/lab_pin.sym} 220 300 0 1 {name=l29 sig_type=std_logic lab=vss}
T {R1 20k, two 10k units} 210 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 300 0 0 {name=R1NB W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l30 sig_type=std_logic lab=r1n}
C {devices/lab_pin.sym} 600 330 0 0 {name=l31 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 580 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 300 0 0 {name=R2NA W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 270 0 0 {name=l33 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 960 330 0 0 {name=l34 sig_type=std_logic lab=r2na}
C {devices/lab_pin.sym} 940 300 0 1 {name=l35 sig_type=std_logic lab=vss}
T {R2 40k to the opposite
output} 930 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 300 0 0 {name=R2NB W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l36 sig_type=std_logic lab=r2na}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l37 sig_type=std_logic lab=r2nb}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 300 0 0 {name=R2NC W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l39 sig_type=std_logic lab=r2nb}
C {devices/lab_pin.sym} 1680 330 0 0 {name=l40 sig_type=std_logic lab=r2nc}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 300 0 0 {name=R2ND W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l42 sig_type=std_logic lab=r2nc}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l43 sig_type=std_logic lab=ota_p}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2400 300 0 0 {name=R3NA W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l45 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 2400 330 0 0 {name=l46 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2380 300 0 1 {name=l47 sig_type=std_logic lab=vss}
T {R3 5k, two units in
parallel} 2370 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2760 300 0 0 {name=R3NB W=1.41 L=42.18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2760 270 0 0 {name=l48 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 2760 330 0 0 {name=l49 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2740 300 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3120 300 0 0 {name=C2N model=cap_mim_m3_1 W=16.51 L=16.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3120 270 0 0 {name=l51 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 3120 330 0 0 {name=l52 sig_type=std_logic lab=ota_p}
T {C2 0.55 pF} 3090 350 0 0 0.2 0.2 {}
T {Shared} 240 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=C1A model=cap_mim_m3_1 W=18.96 L=18.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 570 0 0 {name=l53 sig_type=std_logic lab=mp}
C {devices/lab_pin.sym} 240 630 0 0 {name=l54 sig_type=std_logic lab=mn}
T {C1 1.46 pF across, two
halves} 210 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C1B model=cap_mim_m3_1 W=18.96 L=18.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l55 sig_type=std_logic lab=mn}
C {devices/lab_pin.sym} 600 630 0 0 {name=l56 sig_type=std_logic lab=mp}
T {plates swapped to balance
the bottom plate} 570 650 0 0 0.2 0.2 {}
T {Kickback network, outside the loop} 240 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 240 900 0 0 {name=RKP W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 870 0 0 {name=l57 sig_type=std_logic lab=ota_p}
C {devices/lab_pin.sym} 240 930 0 0 {name=l58 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 900 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RKN W=1.41 L=3.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l60 sig_type=std_logic lab=ota_n}
C {devices/lab_pin.sym} 600 930 0 0 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 900 0 1 {name=l62 sig_type=std_logic lab=vss}
T {1k, with CK and the ADC a pole
near 17 MHz, 0.15 dB at 4 MHz} 210 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 900 0 0 {name=CKP model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 960 870 0 0 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 960 930 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 900 0 0 {name=CKN model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l65 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l66 sig_type=std_logic lab=vss}
T {7.3 pF, four 30 um units: the ADC
step at the pin is a fifth of today's} 930 950 0 0 0.2 0.2 {}
