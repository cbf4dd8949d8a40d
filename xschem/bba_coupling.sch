v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -40 -260 0 0 0.3 0.3 {}
T {bba_coupling.sch   Input coupling with bootstrapped fast settle} -40 -230 0 0 0.3 0.3 {}
T {==============================================================================} -40 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 0 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} 0 30 0 0 {name=p1 lab=vss}
C {devices/ipin.sym} 0 60 0 0 {name=p2 lab=pd_b}
C {devices/ipin.sym} 0 90 0 0 {name=p3 lab=fs}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} 0 150 0 0 {name=p5 lab=inn}
C {devices/opin.sym} 0 180 0 0 {name=p6 lab=gp}
C {devices/opin.sym} 0 210 0 0 {name=p7 lab=gn}
C {devices/iopin.sym} 0 240 0 0 {name=p8 lab=vcm_in}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l0 lab=gp}
C {devices/lab_pin.sym} 300 30 0 0 {name=l1 lab=inp}
T {Cc 80 pF, bottom plate on the low-impedance pin, 44 units interleaved with C2} 330 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=44 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 560 30 0 0 {name=l3 lab=inn}
T {Cc 80 pF, bottom plate on the low-impedance pin, 44 units interleaved with C1} 590 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1000 0 0 {name=R1 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 970 0 0 {name=l88 lab=rbp1}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l89 lab=vcm_in}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 1000 0 0 {name=R3 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l91 lab=rbp2}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l92 lab=rbp1}
C {devices/lab_pin.sym} 1000 1000 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 1000 0 0 {name=R5 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l94 lab=rbp3}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l95 lab=rbp2}
C {devices/lab_pin.sym} 1200 1000 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 1000 0 0 {name=R7 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 970 0 0 {name=l97 lab=rbp4}
C {devices/lab_pin.sym} 1420 1030 0 0 {name=l98 lab=rbp3}
C {devices/lab_pin.sym} 1400 1000 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 1000 0 0 {name=R9 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l100 lab=rbp5}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l101 lab=rbp4}
C {devices/lab_pin.sym} 1600 1000 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 1000 0 0 {name=R11 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 970 0 0 {name=l103 lab=gp}
C {devices/lab_pin.sym} 1820 1030 0 0 {name=l104 lab=rbp5}
C {devices/lab_pin.sym} 1800 1000 0 0 {name=l105 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 1160 0 0 {name=R2 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l106 lab=rbn1}
C {devices/lab_pin.sym} 820 1190 0 0 {name=l107 lab=vcm_in}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1020 1160 0 0 {name=R4 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l109 lab=rbn2}
C {devices/lab_pin.sym} 1020 1190 0 0 {name=l110 lab=rbn1}
C {devices/lab_pin.sym} 1000 1160 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1220 1160 0 0 {name=R6 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l112 lab=rbn3}
C {devices/lab_pin.sym} 1220 1190 0 0 {name=l113 lab=rbn2}
C {devices/lab_pin.sym} 1200 1160 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 1160 0 0 {name=R8 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l115 lab=rbn4}
C {devices/lab_pin.sym} 1420 1190 0 0 {name=l116 lab=rbn3}
C {devices/lab_pin.sym} 1400 1160 0 0 {name=l117 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1620 1160 0 0 {name=R10 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l118 lab=rbn5}
C {devices/lab_pin.sym} 1620 1190 0 0 {name=l119 lab=rbn4}
C {devices/lab_pin.sym} 1600 1160 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 1160 0 0 {name=R12 W=0.69 L=34.05 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l121 lab=gn}
C {devices/lab_pin.sym} 1820 1190 0 0 {name=l122 lab=rbn5}
C {devices/lab_pin.sym} 1800 1160 0 0 {name=l123 lab=vss}
T {Rb 100 kohm a side, 20 kHz corner with Cc} 820 1250 0 0 0.2 0.2 {}
T {six units of 34.05 um a side to interleave the two sides, 97.11 kohm at tt as one 210 um strip} 820 1275 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l11 lab=boot}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l12 lab=vcm_in}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l13 lab=vss}
T {fast settle, 40 ns with Cc at ss_cold} 1370 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l14 lab=gn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l15 lab=boot}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l16 lab=vcm_in}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l17 lab=vss}
T {fast settle, matched to M1} 1630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l18 lab=gp}
C {devices/lab_pin.sym} 280 200 0 0 {name=l19 lab=boot}
C {devices/lab_pin.sym} 320 230 0 0 {name=l20 lab=gn}
C {devices/lab_pin.sym} 320 200 0 0 {name=l21 lab=vss}
T {equaliser, cancels the release step} 330 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 200 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 0 {name=l22 lab=top}
C {devices/lab_pin.sym} 560 230 0 0 {name=l23 lab=bottom}
T {bootstrap, 1 pF against 40 fF of gates} 590 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=M4 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l25 lab=boot}
C {devices/lab_pin.sym} 840 170 0 0 {name=l26 lab=top}
C {devices/lab_pin.sym} 840 200 0 0 {name=l27 lab=top}
T {recharges the bootstrap while fs is low} 850 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l28 lab=bottom}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l29 lab=fs_b}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l31 lab=vss}
T {bottom plate to vss while fs is low} 1110 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 200 0 0 {name=M6 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l32 lab=boot}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l33 lab=pgate}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l34 lab=top}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l35 lab=top}
T {top plate onto the switch gates} 1370 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=M7 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l36 lab=bottom}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l37 lab=boot}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l38 lab=vcm_in}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l39 lab=vss}
T {bottom plate follows vcm_in} 1630 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 430 0 0 {name=l40 lab=pgate}
C {devices/lab_pin.sym} 280 400 0 0 {name=l41 lab=fs}
C {devices/lab_pin.sym} 320 370 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 320 400 0 0 {name=l43 lab=vdd}
T {holds M6 off while fs is low} 330 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 370 0 0 {name=l44 lab=pgate}
C {devices/lab_pin.sym} 540 400 0 0 {name=l45 lab=fs}
C {devices/lab_pin.sym} 580 430 0 0 {name=l46 lab=bottom}
C {devices/lab_pin.sym} 580 400 0 0 {name=l47 lab=vss}
T {starts M6 before boot rises} 590 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 370 0 0 {name=l48 lab=pgate}
C {devices/lab_pin.sym} 800 400 0 0 {name=l49 lab=boot}
C {devices/lab_pin.sym} 840 430 0 0 {name=l50 lab=bottom}
C {devices/lab_pin.sym} 840 400 0 0 {name=l51 lab=vss}
T {keeps M6 at vdd gate drive} 850 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 370 0 0 {name=l52 lab=boot}
C {devices/lab_pin.sym} 1060 400 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1100 430 0 0 {name=l54 lab=boot_mid}
C {devices/lab_pin.sym} 1100 400 0 0 {name=l55 lab=vss}
T {cascode, boot reaches vcm_in plus vdd} 1110 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 400 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 370 0 0 {name=l56 lab=boot_mid}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l57 lab=fs_b}
C {devices/lab_pin.sym} 1360 430 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1360 400 0 0 {name=l59 lab=vss}
T {switch gates off} 1370 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l60 lab=fs_b}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l61 lab=fs}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l63 lab=vdd}
T {fs inverter} 1630 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l64 lab=fs_b}
C {devices/lab_pin.sym} 280 600 0 0 {name=l65 lab=fs}
C {devices/lab_pin.sym} 320 630 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l67 lab=vss}
T {fs inverter} 330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 600 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 630 0 0 {name=l68 lab=pd}
C {devices/lab_pin.sym} 540 600 0 0 {name=l69 lab=pd_b}
C {devices/lab_pin.sym} 580 570 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l71 lab=vdd}
T {pd_b inverter} 590 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=M16 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 570 0 0 {name=l72 lab=pd}
C {devices/lab_pin.sym} 800 600 0 0 {name=l73 lab=pd_b}
C {devices/lab_pin.sym} 840 630 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 840 600 0 0 {name=l75 lab=vss}
T {pd_b inverter} 850 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l76 lab=gp}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l77 lab=pd}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l79 lab=vss}
T {gates at 0 V in power-down} 1110 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 600 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l80 lab=gn}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l81 lab=pd}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l83 lab=vss}
T {gates at 0 V in power-down} 1370 640 0 0 0.2 0.2 {}
