v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==================================================} -40 -260 0 0 0.4 0.4 {}
T {bba_bias.sch   Constant-gm bias, vcm_in driver and vcm} -40 -230 0 0 0.4 0.4 {}
T {==================================================} -40 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=pd_b}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=fs}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=ib_gmr}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=ib_ota}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=vcm_in}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=vcm}
T {Beta multiplier core} 0 380 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 500 0 0 {name=M1 W=13.32 L=1.8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 470 0 0 {name=l1 lab=nb}
C {devices/lab_pin.sym} 80 500 0 1 {name=l2 lab=nb}
C {devices/lab_pin.sym} 120 530 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 500 0 0 {name=l4 lab=vss}
T {unit at 0.75 uA/um, L 1.8 um} 160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 500 0 0 {name=M2 W=53.28 L=1.8 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 470 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 440 500 0 1 {name=l6 lab=nb}
C {devices/lab_pin.sym} 480 530 0 0 {name=l7 lab=rs}
C {devices/lab_pin.sym} 480 500 0 0 {name=l8 lab=vss}
T {K = 4} 520 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 500 0 0 {name=R1 W=1.41 L=4.955 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 470 0 0 {name=l9 lab=rs}
C {devices/lab_pin.sym} 820 530 0 0 {name=l10 lab=rs1}
C {devices/lab_pin.sym} 800 500 0 1 {name=l11 lab=vss}
T {Rs sets 10 uA a branch} 880 440 0 0 0.2 0.2 {}
T {Rs in four matched series units. Each unit adds a head, so the four bodies are 19.8 um in all against 23.5 um for one strip, and Rs stays 5.57 kohm.} 820 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 720 0 0 {name=R6 W=1.41 L=4.955 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 690 0 0 {name=l204 lab=rs1}
C {devices/lab_pin.sym} 820 750 0 0 {name=l205 lab=rs2}
C {devices/lab_pin.sym} 800 720 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 720 0 0 {name=R7 W=1.41 L=4.955 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 690 0 0 {name=l207 lab=rs2}
C {devices/lab_pin.sym} 960 750 0 0 {name=l208 lab=rs3}
C {devices/lab_pin.sym} 940 720 0 1 {name=l209 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 720 0 0 {name=R8 W=1.41 L=4.955 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 690 0 0 {name=l210 lab=rs3}
C {devices/lab_pin.sym} 1100 750 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1080 720 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1180 500 0 0 {name=M3 W=20 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1160 500 0 1 {name=l13 lab=pb}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 1200 500 0 0 {name=l15 lab=vdd}
T {long L for output resistance} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 500 0 0 {name=M4 W=20 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 470 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l17 lab=pb}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 1560 500 0 0 {name=l19 lab=vdd}
T {diode on the K side for headroom} 1600 440 0 0 0.2 0.2 {}
T {Start-up} 0 840 0 0 0.5 0.5 {}
T {M7 pulls pb to vss rather than into nb, because the PMOS and NMOS diodes in series need more than 1.62 V at ss_cold.} 0 880 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 960 0 0 {name=M5 W=0.42 L=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 930 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 80 960 0 1 {name=l21 lab=pd}
C {devices/lab_pin.sym} 120 990 0 0 {name=l22 lab=sx}
C {devices/lab_pin.sym} 120 960 0 0 {name=l23 lab=vdd}
T {weak pull-up, under 1 uA} 160 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 960 0 0 {name=M6 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 0 {name=l24 lab=sx}
C {devices/lab_pin.sym} 440 960 0 1 {name=l25 lab=nb}
C {devices/lab_pin.sym} 480 990 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 480 960 0 0 {name=l27 lab=vss}
T {senses the core current} 520 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 960 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 930 0 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} 800 960 0 1 {name=l29 lab=sx}
C {devices/lab_pin.sym} 840 990 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 840 960 0 0 {name=l31 lab=vss}
T {pulls pb to vss, never into nb} 880 900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 960 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l32 lab=sx}
C {devices/lab_pin.sym} 1160 960 0 1 {name=l33 lab=pd}
C {devices/lab_pin.sym} 1200 990 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l35 lab=vss}
T {Power-down} 0 1300 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1420 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1390 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 80 1420 0 1 {name=l37 lab=pd_b}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l38 lab=pd}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 460 1420 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1390 0 0 {name=l40 lab=pd}
C {devices/lab_pin.sym} 440 1420 0 1 {name=l41 lab=pd_b}
C {devices/lab_pin.sym} 480 1450 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 480 1420 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 1420 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1390 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 800 1420 0 1 {name=l45 lab=fs}
C {devices/lab_pin.sym} 840 1450 0 0 {name=l46 lab=fs_b}
C {devices/lab_pin.sym} 840 1420 0 0 {name=l47 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 1420 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1390 0 0 {name=l48 lab=fs_b}
C {devices/lab_pin.sym} 1160 1420 0 1 {name=l49 lab=fs}
C {devices/lab_pin.sym} 1200 1450 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1200 1420 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 1420 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1390 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1520 1420 0 1 {name=l53 lab=pd_b}
C {devices/lab_pin.sym} 1560 1450 0 0 {name=l54 lab=pb}
C {devices/lab_pin.sym} 1560 1420 0 0 {name=l55 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1420 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1390 0 0 {name=l56 lab=nb}
C {devices/lab_pin.sym} 1880 1420 0 1 {name=l57 lab=pd}
C {devices/lab_pin.sym} 1920 1450 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1920 1420 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 1420 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 1390 0 0 {name=l60 lab=ib_gmr}
C {devices/lab_pin.sym} 2240 1420 0 1 {name=l61 lab=pd}
C {devices/lab_pin.sym} 2280 1450 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 2280 1420 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 1420 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 1390 0 0 {name=l64 lab=ib_ota}
C {devices/lab_pin.sym} 2600 1420 0 1 {name=l65 lab=pd}
C {devices/lab_pin.sym} 2640 1450 0 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 2640 1420 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1680 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1650 0 0 {name=l68 lab=vcm_in}
C {devices/lab_pin.sym} 80 1680 0 1 {name=l69 lab=pd}
C {devices/lab_pin.sym} 120 1710 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 120 1680 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1680 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 1650 0 0 {name=l72 lab=vref}
C {devices/lab_pin.sym} 440 1680 0 1 {name=l73 lab=pd}
C {devices/lab_pin.sym} 480 1710 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 480 1680 0 0 {name=l75 lab=vss}
T {Bias outputs} 0 2020 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2140 0 0 {name=M19 W=50 L=2 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2110 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 80 2140 0 1 {name=l77 lab=pb}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l78 lab=ib_gmr}
C {devices/lab_pin.sym} 120 2140 0 0 {name=l79 lab=vdd}
T {25 uA} 160 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 2140 0 0 {name=M20 W=20 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2110 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 440 2140 0 1 {name=l81 lab=pb}
C {devices/lab_pin.sym} 480 2170 0 0 {name=l82 lab=ib_ota}
C {devices/lab_pin.sym} 480 2140 0 0 {name=l83 lab=vdd}
T {10 uA} 520 2080 0 0 0.2 0.2 {}
T {Pair replica} 0 2480 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2600 0 0 {name=M21 W=20 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2570 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 80 2600 0 1 {name=l85 lab=pb}
C {devices/lab_pin.sym} 120 2630 0 0 {name=l86 lab=vcm_in}
C {devices/lab_pin.sym} 120 2600 0 0 {name=l87 lab=vdd}
T {10 uA holds vcm_in after fs} 160 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 2600 0 0 {name=M22 W=13.32 L=1.8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 2570 0 0 {name=l88 lab=vcm_in}
C {devices/lab_pin.sym} 440 2600 0 1 {name=l89 lab=vcm_in}
C {devices/lab_pin.sym} 480 2630 0 0 {name=l90 lab=vx}
C {devices/lab_pin.sym} 480 2600 0 0 {name=l91 lab=vss}
T {0.75 uA/um at L 1.8 um, sets the tail drain} 520 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 2600 0 0 {name=R2 W=1.41 L=130 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 2570 0 0 {name=l92 lab=vx}
C {devices/lab_pin.sym} 820 2630 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 800 2600 0 1 {name=l94 lab=vss}
T {tail drain level, tracks Vdsat} 880 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 2600 0 0 {name=M23 W=10 L=2 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1160 2600 0 1 {name=l96 lab=pb}
C {devices/lab_pin.sym} 1200 2630 0 0 {name=l97 lab=vref}
C {devices/lab_pin.sym} 1200 2600 0 0 {name=l98 lab=vdd}
T {5 uA} 1240 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 2600 0 0 {name=M24 W=6.66 L=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 2570 0 0 {name=l99 lab=vref}
C {devices/lab_pin.sym} 1520 2600 0 1 {name=l100 lab=vref}
C {devices/lab_pin.sym} 1560 2630 0 0 {name=l101 lab=vxr}
C {devices/lab_pin.sym} 1560 2600 0 0 {name=l102 lab=vss}
T {reference for the fs buffer} 1600 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 2600 0 0 {name=R3 W=1.41 L=260 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 2570 0 0 {name=l103 lab=vxr}
C {devices/lab_pin.sym} 1900 2630 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1880 2600 0 1 {name=l105 lab=vss}
T {twice R2 at half the current} 1960 2540 0 0 0.2 0.2 {}
T {Fast-settle buffer} 0 2940 0 0 0.5 0.5 {}
T {Runs only while fs is high. M21 and M22 hold vcm_in otherwise.} 0 2980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3060 0 0 {name=M25 W=5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3030 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 80 3060 0 1 {name=l107 lab=pb}
C {devices/lab_pin.sym} 120 3090 0 0 {name=l108 lab=nf}
C {devices/lab_pin.sym} 120 3060 0 0 {name=l109 lab=vdd}
T {2.5 uA, keeps fs edges off pb} 160 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3060 0 0 {name=M26 W=3.33 L=1.8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 3030 0 0 {name=l110 lab=nf}
C {devices/lab_pin.sym} 440 3060 0 1 {name=l111 lab=nf}
C {devices/lab_pin.sym} 480 3090 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 480 3060 0 0 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 3060 0 0 {name=M43 W=10 L=1.8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 3030 0 0 {name=l114 lab=pg}
C {devices/lab_pin.sym} 800 3060 0 1 {name=l115 lab=nf}
C {devices/lab_pin.sym} 840 3090 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 840 3060 0 0 {name=l117 lab=vss}
T {7.5 uA} 880 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 3060 0 0 {name=M44 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3030 0 0 {name=l118 lab=pf}
C {devices/lab_pin.sym} 1160 3060 0 1 {name=l119 lab=fs}
C {devices/lab_pin.sym} 1200 3090 0 0 {name=l120 lab=pg}
C {devices/lab_pin.sym} 1200 3060 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1540 3060 0 0 {name=M45 W=15 L=2 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 3030 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1520 3060 0 1 {name=l123 lab=pf}
C {devices/lab_pin.sym} 1560 3090 0 0 {name=l124 lab=pf}
C {devices/lab_pin.sym} 1560 3060 0 0 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 3060 0 0 {name=M46 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3030 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1880 3060 0 1 {name=l127 lab=fs}
C {devices/lab_pin.sym} 1920 3090 0 0 {name=l128 lab=pf}
C {devices/lab_pin.sym} 1920 3060 0 0 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2260 3060 0 0 {name=M47 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 3030 0 0 {name=l130 lab=nf}
C {devices/lab_pin.sym} 2240 3060 0 1 {name=l131 lab=pd}
C {devices/lab_pin.sym} 2280 3090 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 2280 3060 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2620 3060 0 0 {name=M27 W=50 L=2 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 3030 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 2600 3060 0 1 {name=l135 lab=pf}
C {devices/lab_pin.sym} 2640 3090 0 0 {name=l136 lab=fa}
C {devices/lab_pin.sym} 2640 3060 0 0 {name=l137 lab=vdd}
T {25 uA fold source} 2680 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3320 0 0 {name=M28 W=50 L=2 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3290 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 80 3320 0 1 {name=l139 lab=pf}
C {devices/lab_pin.sym} 120 3350 0 0 {name=l140 lab=fb}
C {devices/lab_pin.sym} 120 3320 0 0 {name=l141 lab=vdd}
T {25 uA fold source} 160 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 3320 0 0 {name=M29 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 3290 0 0 {name=l142 lab=fa}
C {devices/lab_pin.sym} 440 3320 0 1 {name=l143 lab=vref}
C {devices/lab_pin.sym} 480 3350 0 0 {name=l144 lab=tail}
C {devices/lab_pin.sym} 480 3320 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 3320 0 0 {name=M30 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 3290 0 0 {name=l146 lab=fb}
C {devices/lab_pin.sym} 800 3320 0 1 {name=l147 lab=vcm_in}
C {devices/lab_pin.sym} 840 3350 0 0 {name=l148 lab=tail}
C {devices/lab_pin.sym} 840 3320 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1180 3320 0 0 {name=M31 W=4 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3290 0 0 {name=l150 lab=tail}
C {devices/lab_pin.sym} 1160 3320 0 1 {name=l151 lab=fs}
C {devices/lab_pin.sym} 1200 3350 0 0 {name=l152 lab=td}
C {devices/lab_pin.sym} 1200 3320 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1540 3320 0 0 {name=M32 W=33.3 L=1.8 nf=5 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 3290 0 0 {name=l154 lab=td}
C {devices/lab_pin.sym} 1520 3320 0 1 {name=l155 lab=nf}
C {devices/lab_pin.sym} 1560 3350 0 0 {name=l156 lab=vss}
C {devices/lab_pin.sym} 1560 3320 0 0 {name=l157 lab=vss}
T {25 uA tail} 1600 3260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3320 0 0 {name=M33 W=5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3290 0 0 {name=l158 lab=fa}
C {devices/lab_pin.sym} 1880 3320 0 1 {name=l159 lab=fa}
C {devices/lab_pin.sym} 1920 3350 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1920 3320 0 0 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2260 3320 0 0 {name=M34 W=5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 3290 0 0 {name=l162 lab=fb}
C {devices/lab_pin.sym} 2240 3320 0 1 {name=l163 lab=fb}
C {devices/lab_pin.sym} 2280 3350 0 0 {name=l164 lab=vss}
C {devices/lab_pin.sym} 2280 3320 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2620 3320 0 0 {name=M35 W=5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2640 3290 0 0 {name=l166 lab=md}
C {devices/lab_pin.sym} 2600 3320 0 1 {name=l167 lab=fb}
C {devices/lab_pin.sym} 2640 3350 0 0 {name=l168 lab=vss}
C {devices/lab_pin.sym} 2640 3320 0 0 {name=l169 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 3580 0 0 {name=M36 W=8 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3550 0 0 {name=l170 lab=vdd}
C {devices/lab_pin.sym} 80 3580 0 1 {name=l171 lab=md}
C {devices/lab_pin.sym} 120 3610 0 0 {name=l172 lab=md}
C {devices/lab_pin.sym} 120 3580 0 0 {name=l173 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 3580 0 0 {name=M37 W=128 L=1 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 3550 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 440 3580 0 1 {name=l175 lab=md}
C {devices/lab_pin.sym} 480 3610 0 0 {name=l176 lab=vcm_in}
C {devices/lab_pin.sym} 480 3580 0 0 {name=l177 lab=vdd}
T {16 x M36, 400 uA peak} 520 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 3580 0 0 {name=M38 W=80 L=1 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 3550 0 0 {name=l178 lab=vcm_in}
C {devices/lab_pin.sym} 800 3580 0 1 {name=l179 lab=fa}
C {devices/lab_pin.sym} 840 3610 0 0 {name=l180 lab=vss}
C {devices/lab_pin.sym} 840 3580 0 0 {name=l181 lab=vss}
T {16 x M33} 880 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 3580 0 0 {name=M39 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3550 0 0 {name=l182 lab=vdd}
C {devices/lab_pin.sym} 1160 3580 0 1 {name=l183 lab=fs}
C {devices/lab_pin.sym} 1200 3610 0 0 {name=l184 lab=md}
C {devices/lab_pin.sym} 1200 3580 0 0 {name=l185 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1540 3580 0 0 {name=M40 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 3550 0 0 {name=l186 lab=fa}
C {devices/lab_pin.sym} 1520 3580 0 1 {name=l187 lab=fs_b}
C {devices/lab_pin.sym} 1560 3610 0 0 {name=l188 lab=vss}
C {devices/lab_pin.sym} 1560 3580 0 0 {name=l189 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3580 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3550 0 0 {name=l190 lab=fb}
C {devices/lab_pin.sym} 1880 3580 0 1 {name=l191 lab=fs_b}
C {devices/lab_pin.sym} 1920 3610 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 1920 3580 0 0 {name=l193 lab=vss}
T {Output common mode} 0 3920 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4040 0 0 {name=M42 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 4010 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 80 4040 0 1 {name=l195 lab=pd}
C {devices/lab_pin.sym} 120 4070 0 0 {name=l196 lab=vt}
C {devices/lab_pin.sym} 120 4040 0 0 {name=l197 lab=vdd}
T {L = 0.5 for low leakage when hot} 160 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 4040 0 0 {name=R4 W=0.35 L=480 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 4010 0 0 {name=l198 lab=vt}
C {devices/lab_pin.sym} 460 4070 0 0 {name=l199 lab=vcm}
C {devices/lab_pin.sym} 440 4040 0 1 {name=l200 lab=vss}
T {half of vdd, 2 uA} 520 3980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 4040 0 0 {name=R5 W=0.35 L=480 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 4010 0 0 {name=l201 lab=vcm}
C {devices/lab_pin.sym} 820 4070 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 800 4040 0 1 {name=l203 lab=vss}
