v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {================================================================
bba_ota.sch   Two-stage Miller OTA, class-AB sinks, output CMFB
================================================================} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -40 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 80 0 0 {name=p3 lab=pd_b}
C {devices/ipin.sym} -40 120 0 0 {name=p4 lab=inp}
C {devices/ipin.sym} -40 160 0 0 {name=p5 lab=inn}
C {devices/opin.sym} -40 200 0 0 {name=p6 lab=outp}
C {devices/opin.sym} -40 240 0 0 {name=p7 lab=outn}
C {devices/iopin.sym} -40 280 0 0 {name=p8 lab=ib_ota}
C {devices/ipin.sym} -40 320 0 0 {name=p9 lab=vcm}
C {devices/opin.sym} -40 360 0 0 {name=p10 lab=cm_o}
C {devices/ipin.sym} -40 400 0 0 {name=p11 lab=cm_i}
T {Bias mirrors} 240 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MB W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l1 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 260 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA in} 210 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT W=24 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 0 0 1 {name=l6 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {60 uA tail, low Vdsat for
0.15 V at ss_cold} 570 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MKP W=6.4 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 940 0 0 1 {name=l10 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {16 uA bleed keeps stage 2 alive
with the pair off and sets the charge
current of the outputs and CK at wake-up} 930 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MKN W=6.4 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l13 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l14 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MCT W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l17 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1660 0 0 1 {name=l18 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {20 uA CMFB tail} 1650 50 0 0 0.2 0.2 {}
T {First stage} 240 210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 300 0 0 {name=M1P W=56 L=0.7 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 270 0 0 {name=l21 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 220 300 0 1 {name=l22 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 260 330 0 0 {name=l23 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 260 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {30 uA a side, gm/Id near
20} 210 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M1N W=56 L=0.7 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 580 300 0 1 {name=l26 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 620 330 0 0 {name=l27 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 960 300 0 0 {name=M3P W=28 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 330 0 0 {name=l30 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 940 300 0 1 {name=l31 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 980 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {loads, same L as stage 2} 930 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 300 0 0 {name=M3N W=28 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l34 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 1300 300 0 1 {name=l35 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1680 300 0 0 {name=RSP W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 270 0 0 {name=l37 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1680 330 0 0 {name=l38 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 1660 300 0 1 {name=l39 sig_type=std_logic lab=vss}
T {100k CM sense} 1650 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 300 0 0 {name=RSN W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 270 0 0 {name=l40 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 2040 330 0 0 {name=l41 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l42 sig_type=std_logic lab=vss}
T {Second stage and compensation} 240 510 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=M6P W=63 L=0.5 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 570 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 630 0 0 {name=l44 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 600 0 1 {name=l45 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 260 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {2.25x load, 102 uA a side: 9 fingers
hold the rest current against the
bleed's share of M3} 210 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M6N W=63 L=0.5 nf=9 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 630 0 0 {name=l48 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 600 0 1 {name=l49 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 620 600 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=M7P W=12 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 570 0 0 {name=l51 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 940 600 0 1 {name=l52 sig_type=std_logic lab=g7p}
C {devices/lab_pin.sym} 980 630 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 600 0 0 {name=l54 sig_type=std_logic lab=vss}
T {class-AB sink, gate driven
from o1p through CGP} 930 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 600 0 0 {name=M7N W=12 L=0.5 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l55 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1300 600 0 1 {name=l56 sig_type=std_logic lab=g7n}
C {devices/lab_pin.sym} 1340 630 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 600 0 0 {name=RZP W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 570 0 0 {name=l59 sig_type=std_logic lab=o1p}
C {devices/lab_pin.sym} 1680 630 0 0 {name=l60 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 1660 600 0 1 {name=l61 sig_type=std_logic lab=vss}
T {zero near the output pole} 1650 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2040 600 0 0 {name=RZN W=1.41 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 570 0 0 {name=l62 sig_type=std_logic lab=o1n}
C {devices/lab_pin.sym} 2040 630 0 0 {name=l63 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CCP model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l65 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l66 sig_type=std_logic lab=outp}
T {Miller 0.6 pF} 2370 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 600 0 0 {name=CCN model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2760 570 0 0 {name=l67 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 2760 630 0 0 {name=l68 sig_type=std_logic lab=outn}
T {Output common-mode loop} 240 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 240 900 0 0 {name=RCP W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 870 0 0 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 240 930 0 0 {name=l70 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 220 900 0 1 {name=l71 sig_type=std_logic lab=vss}
T {150k sense} 210 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RCN W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l72 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 930 0 0 {name=l73 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 580 900 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 900 0 0 {name=CSP model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 870 0 0 {name=l75 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 960 930 0 0 {name=l76 sig_type=std_logic lab=vcs}
T {CM loop lead} 930 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 900 0 0 {name=CSN model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l77 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l78 sig_type=std_logic lab=vcs}
C {sky130_fd_pr/nfet_01v8.sym} 1680 900 0 0 {name=MC1 W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l79 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 1660 900 0 1 {name=l80 sig_type=std_logic lab=vcs}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l81 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 1700 900 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 900 0 0 {name=MC2 W=8 L=0.5 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 870 0 0 {name=l83 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l84 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2060 930 0 0 {name=l85 sig_type=std_logic lab=ctail}
C {devices/lab_pin.sym} 2060 900 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MP1 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l88 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 2380 900 0 1 {name=l89 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2760 900 0 0 {name=MP2 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 870 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2780 930 0 0 {name=l92 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 2740 900 0 1 {name=l93 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3120 900 0 0 {name=MP3 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 870 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3140 930 0 0 {name=l96 sig_type=std_logic lab=cm_o}
C {devices/lab_pin.sym} 3100 900 0 1 {name=l97 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 3140 900 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3480 900 0 0 {name=MD W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3500 870 0 0 {name=l99 sig_type=std_logic lab=cm_i}
C {devices/lab_pin.sym} 3460 900 0 1 {name=l100 sig_type=std_logic lab=cm_i}
C {devices/lab_pin.sym} 3500 930 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3500 900 0 0 {name=l102 sig_type=std_logic lab=vss}
T {sets the sinks} 3450 950 0 0 0.2 0.2 {}
T {Power-down} 240 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1170 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 260 1230 0 0 {name=l104 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l105 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l107 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 580 1200 0 1 {name=l108 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=MSB W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 1170 0 0 {name=l111 sig_type=std_logic lab=ib_ota}
C {devices/lab_pin.sym} 940 1200 0 1 {name=l112 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 980 1230 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1200 0 0 {name=MSD W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1170 0 0 {name=l115 sig_type=std_logic lab=cm_i}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l116 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1340 1230 0 0 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 1200 0 0 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1200 0 0 {name=MSL W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1170 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 1230 0 0 {name=l120 sig_type=std_logic lab=vc1}
C {devices/lab_pin.sym} 1660 1200 0 1 {name=l121 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2040 1200 0 0 {name=MSC W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 1170 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2060 1230 0 0 {name=l124 sig_type=std_logic lab=pc1}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l125 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MSR W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l128 sig_type=std_logic lab=pc2}
C {devices/lab_pin.sym} 2380 1200 0 1 {name=l129 sig_type=std_logic lab=pd_b}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1200 0 0 {name=MSP W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1170 0 0 {name=l131 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2740 1200 0 1 {name=l132 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2780 1230 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l134 sig_type=std_logic lab=vss}
T {outputs to 0 V} 2730 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 1200 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3140 1170 0 0 {name=l135 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3100 1200 0 1 {name=l136 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 3140 1230 0 0 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3140 1200 0 0 {name=l138 sig_type=std_logic lab=vss}
T {Class-AB sink drive} 240 1410 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 1500 0 0 {name=M8P W=8 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1470 0 0 {name=l139 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l140 sig_type=std_logic lab=cm_i}
C {devices/lab_pin.sym} 260 1530 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 1500 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M8N W=8 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l143 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 580 1500 0 1 {name=l144 sig_type=std_logic lab=cm_i}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l146 sig_type=std_logic lab=vss}
T {DC part of the sink on cm_i:
the CM loop keeps 0.4 of its gain
above the RG corner; M7 + M8 = 10x MD} 210 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1500 0 0 {name=CGP model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l147 sig_type=std_logic lab=g7p}
C {devices/lab_pin.sym} 960 1530 0 0 {name=l148 sig_type=std_logic lab=o1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 1500 0 0 {name=CGN model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1470 0 0 {name=l149 sig_type=std_logic lab=g7n}
C {devices/lab_pin.sym} 1320 1530 0 0 {name=l150 sig_type=std_logic lab=o1n}
T {0.49 pF, about 7x the gate
of M7, passes 0.87 of o1} 930 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1680 1500 0 0 {name=RGP W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 1470 0 0 {name=l151 sig_type=std_logic lab=g7p}
C {devices/lab_pin.sym} 1680 1530 0 0 {name=l152 sig_type=std_logic lab=cm_i}
C {devices/lab_pin.sym} 1660 1500 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 1500 0 0 {name=RGN W=0.35 L=340 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2040 1470 0 0 {name=l154 sig_type=std_logic lab=g7n}
C {devices/lab_pin.sym} 2040 1530 0 0 {name=l155 sig_type=std_logic lab=cm_i}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l156 sig_type=std_logic lab=vss}
T {340k, a corner near 0.84 MHz,
a doublet well below the
CM crossover} 1650 1550 0 0 0.2 0.2 {}
