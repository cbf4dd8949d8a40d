v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================================} -40 -260 0 0 0.3 0.3 {}
T {bba_gmr.sch   gm-R stage with switched degeneration and CMFB} -40 -230 0 0 0.3 0.3 {}
T {==============================================================================} -40 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -40 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -40 30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -40 60 0 0 {name=p3 lab=pd_b}
C {devices/ipin.sym} -40 90 0 0 {name=p4 lab=g24}
C {devices/ipin.sym} -40 120 0 0 {name=p5 lab=g18}
C {devices/ipin.sym} -40 150 0 0 {name=p6 lab=gp}
C {devices/ipin.sym} -40 180 0 0 {name=p7 lab=gn}
C {devices/opin.sym} -40 210 0 0 {name=p8 lab=xp}
C {devices/opin.sym} -40 240 0 0 {name=p9 lab=xn}
C {devices/ipin.sym} -40 270 0 0 {name=p10 lab=ib_gmr}
C {devices/opin.sym} -40 330 0 0 {name=p12 lab=cm_o}
C {devices/ipin.sym} -40 360 0 0 {name=p13 lab=cm_i}
T {Power-down decode} 200 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -60 0 0 {name=M20 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -90 0 0 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} 260 -30 0 0 {name=l2 sel=true lab=pd}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l3 sel=true lab=pd_b}
C {devices/lab_pin.sym} 260 -60 0 0 {name=l4 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 240 40 0 0 {name=M21 W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 10 0 0 {name=l5 sel=true lab=pd}
C {devices/lab_pin.sym} 260 70 0 0 {name=l6 sel=true lab=vss}
C {devices/lab_pin.sym} 220 40 0 0 {name=l7 sel=true lab=pd_b}
C {devices/lab_pin.sym} 260 40 0 0 {name=l8 sel=true lab=vss}
T {Tail mirror} 500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 0 0 0 {name=M7 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l9 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 560 30 0 0 {name=l10 sel=true lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l11 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 560 0 0 0 {name=l12 sel=true lab=vss}
T {25 uA reference, 1:17 to each tail half} 600 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 160 0 0 {name=M8 W=170 L=1 nf=34 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 130 0 0 {name=l13 sel=true lab=tail1}
C {devices/lab_pin.sym} 560 190 0 0 {name=l14 sel=true lab=vss}
C {devices/lab_pin.sym} 520 160 0 0 {name=l15 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 560 160 0 0 {name=l16 sel=true lab=vss}
T {tail half under M1, 34 fingers, 425 uA for pair gm and noise, Vds down to 0.2 V} 600 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 320 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 290 0 0 {name=l17 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 560 350 0 0 {name=l18 sel=true lab=vss}
C {devices/lab_pin.sym} 520 320 0 0 {name=l19 sel=true lab=pd}
C {devices/lab_pin.sym} 560 320 0 0 {name=l20 sel=true lab=vss}
T {bias off in power-down} 600 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 480 0 0 {name=M28 W=170 L=1 nf=34 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 560 450 0 0 {name=l301 sel=true lab=tail2}
C {devices/lab_pin.sym} 560 510 0 0 {name=l302 sel=true lab=vss}
C {devices/lab_pin.sym} 520 480 0 0 {name=l303 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 560 480 0 0 {name=l304 sel=true lab=vss}
T {tail half under M2, as M8} 600 460 0 0 0.2 0.2 {}
T {Input pair and cascodes} 900 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=M1 W=340 L=2 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 290 0 0 {name=l21 sel=true lab=d1}
C {devices/lab_pin.sym} 960 350 0 0 {name=l22 sel=true lab=tail1}
C {devices/lab_pin.sym} 920 320 0 0 {name=l23 sel=true lab=gp}
C {devices/lab_pin.sym} 960 320 0 0 {name=l24 sel=true lab=vss}
T {1.25 uA/um, L for flicker and HD3, four 8-finger units} 1000 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 320 0 0 {name=M2 W=340 L=2 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 290 0 0 {name=l25 sel=true lab=d2}
C {devices/lab_pin.sym} 1260 350 0 0 {name=l26 sel=true lab=tail2}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l27 sel=true lab=gn}
C {devices/lab_pin.sym} 1260 320 0 0 {name=l28 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 940 160 0 0 {name=M3 W=240 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 130 0 0 {name=l29 sel=true lab=xn}
C {devices/lab_pin.sym} 960 190 0 0 {name=l30 sel=true lab=d1}
C {devices/lab_pin.sym} 920 160 0 0 {name=l31 sel=true lab=ncas}
C {devices/lab_pin.sym} 960 160 0 0 {name=l32 sel=true lab=vss}
T {wide for a low Vdsat, keeps 0.18 V on the swing peak at 1.62 V and 85 C} 1000 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 160 0 0 {name=M4 W=240 L=0.5 nf=32 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 130 0 0 {name=l33 sel=true lab=xp}
C {devices/lab_pin.sym} 1260 190 0 0 {name=l34 sel=true lab=d2}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l35 sel=true lab=ncas}
C {devices/lab_pin.sym} 1260 160 0 0 {name=l36 sel=true lab=vss}
T {PMOS sources} 900 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=M5 W=400 L=2 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l37 sel=true lab=vdd}
C {devices/lab_pin.sym} 960 30 0 0 {name=l38 sel=true lab=xn}
C {devices/lab_pin.sym} 920 0 0 0 {name=l39 sel=true lab=cm_i}
C {devices/lab_pin.sym} 960 0 0 0 {name=l40 sel=true lab=vdd}
T {low gm/Id for noise} 1000 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=M6 W=400 L=2 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l42 sel=true lab=xp}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l43 sel=true lab=cm_i}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l44 sel=true lab=vdd}
T {Cascode bias} 1600 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 160 0 0 {name=M9 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 130 0 0 {name=l45 sel=true lab=pcb}
C {devices/lab_pin.sym} 1660 190 0 0 {name=l46 sel=true lab=vss}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l47 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 1660 160 0 0 {name=l48 sel=true lab=vss}
T {10 uA} 1700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 0 0 0 {name=M10 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -30 0 0 {name=l49 sel=true lab=vdd}
C {devices/lab_pin.sym} 1660 30 0 0 {name=l50 sel=true lab=pcb}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l51 sel=true lab=pcb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l52 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M11 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l53 sel=true lab=vdd}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l54 sel=true lab=ncas}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l55 sel=true lab=pcb}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l56 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l57 sel=true lab=ncas}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l58 sel=true lab=ncr}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l59 sel=true lab=ncas}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l60 sel=true lab=vss}
T {near the cascode density} 1960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 320 0 0 {name=R7 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 290 0 0 {name=l61 sel=true lab=ncr}
C {devices/lab_pin.sym} 1920 350 0 0 {name=l62 sel=true lab=tail1}
C {devices/lab_pin.sym} 1900 320 0 0 {name=l63 sel=true lab=vss}
T {R7 and R12 return 5 uA each into their own tail half, pair drain 0.3 V above the tail} 1960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1920 440 0 0 {name=R12 W=0.35 L=61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 410 0 0 {name=l305 sel=true lab=ncr}
C {devices/lab_pin.sym} 1920 470 0 0 {name=l306 sel=true lab=tail2}
C {devices/lab_pin.sym} 1900 440 0 0 {name=l307 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 160 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 130 0 0 {name=l64 sel=true lab=ncas}
C {devices/lab_pin.sym} 2180 190 0 0 {name=l65 sel=true lab=vss}
C {devices/lab_pin.sym} 2140 160 0 0 {name=l66 sel=true lab=pd}
C {devices/lab_pin.sym} 2180 160 0 0 {name=l67 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l68 sel=true lab=vdd}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l69 sel=true lab=pcb}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l70 sel=true lab=pd_b}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l71 sel=true lab=vdd}
T {Gain resistor} 900 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 600 0 0 {name=R1 W=1.41 L=16.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l308 sel=true lab=xp}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l309 sel=true lab=ctap}
C {devices/lab_pin.sym} 980 600 0 0 {name=l310 sel=true lab=vss}
T {whole load in every code, L sets the 30 dB gain} 1040 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 600 0 0 {name=R2 W=1.41 L=16.1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1240 570 0 0 {name=l311 sel=true lab=ctap}
C {devices/lab_pin.sym} 1240 630 0 0 {name=l312 sel=true lab=xn}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l313 sel=true lab=vss}
T {Switched degeneration} 900 700 0 0 0.3 0.3 {}
T {No DC flows between the tail halves, so the degeneration drops no bias. Each path is split about the axis with its switch at the differential virtual ground.} 900 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 840 0 0 {name=M29 W=240 L=0.15 nf=48 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 810 0 0 {name=l314 sel=true lab=tail1}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l315 sel=true lab=tail2}
C {devices/lab_pin.sym} 980 840 0 0 {name=l316 sel=true lab=g30}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l317 sel=true lab=vss}
T {30 dB code, Ron under 1.8% of 2/gm at 1.62 V and 85 C, 5 um fingers} 1060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 980 0 0 {name=R3 W=5.73 L=1.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 950 0 0 {name=l318 sel=true lab=tail1}
C {devices/lab_pin.sym} 1000 1010 0 0 {name=l319 sel=true lab=s24p}
C {devices/lab_pin.sym} 980 980 0 0 {name=l320 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=M13 W=120 L=0.15 nf=24 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l321 sel=true lab=s24p}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l322 sel=true lab=s24n}
C {devices/lab_pin.sym} 980 1100 0 0 {name=l323 sel=true lab=g24}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l324 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 1220 0 0 {name=R4 W=5.73 L=1.81 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 1190 0 0 {name=l325 sel=true lab=s24n}
C {devices/lab_pin.sym} 1000 1250 0 0 {name=l326 sel=true lab=tail2}
C {devices/lab_pin.sym} 980 1220 0 0 {name=l327 sel=true lab=vss}
T {24 dB code, R3 + R4 + Ron near 2/gm, W = 5.73 for small heads} 1060 960 0 0 0.2 0.2 {}
T {Ron near 3.5% of its path at 1.62 V and 85 C, gate drive vdd less the tail} 1060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 980 0 0 {name=R5 W=5.73 L=7.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l328 sel=true lab=tail1}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l329 sel=true lab=s18p}
C {devices/lab_pin.sym} 1380 980 0 0 {name=l330 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=M14 W=40 L=0.15 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l331 sel=true lab=s18p}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l332 sel=true lab=s18n}
C {devices/lab_pin.sym} 1380 1100 0 0 {name=l333 sel=true lab=g18}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l334 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 1220 0 0 {name=R6 W=5.73 L=7.96 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1190 0 0 {name=l335 sel=true lab=s18n}
C {devices/lab_pin.sym} 1400 1250 0 0 {name=l336 sel=true lab=tail2}
C {devices/lab_pin.sym} 1380 1220 0 0 {name=l337 sel=true lab=vss}
T {18 dB code, R5 + R6 + Ron near three times 2/gm} 1460 960 0 0 0.2 0.2 {}
T {Ron near 3.5% of its path at 1.62 V and 85 C} 1460 1080 0 0 0.2 0.2 {}
T {30 dB decode} 900 1320 0 0 0.3 0.3 {}
T {g30 is high when g24 and g18 are both low. The NOR draws no static current.} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1460 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l338 sel=true lab=vdd}
C {devices/lab_pin.sym} 1020 1490 0 0 {name=l339 sel=true lab=g30m}
C {devices/lab_pin.sym} 980 1460 0 0 {name=l340 sel=true lab=g24}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l341 sel=true lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1580 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1550 0 0 {name=l342 sel=true lab=g30m}
C {devices/lab_pin.sym} 1020 1610 0 0 {name=l343 sel=true lab=g30}
C {devices/lab_pin.sym} 980 1580 0 0 {name=l344 sel=true lab=g18}
C {devices/lab_pin.sym} 1020 1580 0 0 {name=l345 sel=true lab=vdd}
T {series pair charges the M29 gate in about 4 ns at tt} 1060 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1720 0 0 {name=M32 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1690 0 0 {name=l346 sel=true lab=g30}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l347 sel=true lab=vss}
C {devices/lab_pin.sym} 980 1720 0 0 {name=l348 sel=true lab=g24}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l349 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1720 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1690 0 0 {name=l350 sel=true lab=g30}
C {devices/lab_pin.sym} 1260 1750 0 0 {name=l351 sel=true lab=vss}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l352 sel=true lab=g18}
C {devices/lab_pin.sym} 1260 1720 0 0 {name=l353 sel=true lab=vss}
T {pull-downs, g30 falls in 1.5 ns at tt} 1300 1700 0 0 0.2 0.2 {}
T {Common-mode feedback} 1600 880 0 0 0.3 0.3 {}
T {C1 returns to the center tap, which carries no differential signal, so it splits the loop poles without loading xp and xn.} 1600 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 1000 0 0 {name=M18 W=16 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 970 0 0 {name=l201 sel=true lab=vdd}
C {devices/lab_pin.sym} 1660 1030 0 0 {name=l202 sel=true lab=d15}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l203 sel=true lab=d15}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l204 sel=true lab=vdd}
T {mirror load, 25 uA} 1700 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1000 0 0 {name=M19 W=16 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l205 sel=true lab=vdd}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l206 sel=true lab=cm_o}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l207 sel=true lab=d15}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l208 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1140 0 0 {name=M15 W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1110 0 0 {name=l209 sel=true lab=d15}
C {devices/lab_pin.sym} 1660 1170 0 0 {name=l210 sel=true lab=ct1}
C {devices/lab_pin.sym} 1620 1140 0 0 {name=l211 sel=true lab=ctap}
C {devices/lab_pin.sym} 1660 1140 0 0 {name=l212 sel=true lab=vss}
T {weak inversion, tails above 0.1 V at ss_cold} 1700 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1140 0 0 {name=M16 W=40 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1110 0 0 {name=l213 sel=true lab=cm_o}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l214 sel=true lab=ct2}
C {devices/lab_pin.sym} 1880 1140 0 0 {name=l215 sel=true lab=cmref}
C {devices/lab_pin.sym} 1920 1140 0 0 {name=l216 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1780 1240 0 0 {name=R8 W=1.41 L=86.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1780 1210 0 0 {name=l217 sel=true lab=ct1}
C {devices/lab_pin.sym} 1780 1270 0 0 {name=l218 sel=true lab=ct2}
C {devices/lab_pin.sym} 1760 1240 0 0 {name=l219 sel=true lab=vss}
T {20 kohm lowers the loop gm, large errors still steer the full tail} 1960 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 1340 0 0 {name=M17 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 1310 0 0 {name=l220 sel=true lab=ct1}
C {devices/lab_pin.sym} 1660 1370 0 0 {name=l221 sel=true lab=vss}
C {devices/lab_pin.sym} 1620 1340 0 0 {name=l222 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 1660 1340 0 0 {name=l223 sel=true lab=vss}
T {25 uA each, slews cm_o from vdd in under 1 us} 1700 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1340 0 0 {name=M27 W=10 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1310 0 0 {name=l224 sel=true lab=ct2}
C {devices/lab_pin.sym} 1920 1370 0 0 {name=l225 sel=true lab=vss}
C {devices/lab_pin.sym} 1880 1340 0 0 {name=l226 sel=true lab=ib_gmr}
C {devices/lab_pin.sym} 1920 1340 0 0 {name=l227 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1020 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 990 0 0 {name=l228 sel=true lab=cm_o}
C {devices/lab_pin.sym} 2200 1050 0 0 {name=l229 sel=true lab=ctap}
T {1.8 pF Miller capacitor} 2240 1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1160 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l354 sel=true lab=ctap}
C {devices/lab_pin.sym} 2200 1190 0 0 {name=l355 sel=true lab=vss}
T {1.8 pF of common mode on the center tap, keeps the CMFB margin near 70 deg} 2240 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 880 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 850 0 0 {name=l116 sel=true lab=vdd}
C {devices/lab_pin.sym} 2420 910 0 0 {name=l117 sel=true lab=cm_o}
C {devices/lab_pin.sym} 2380 880 0 0 {name=l118 sel=true lab=pd_b}
C {devices/lab_pin.sym} 2420 880 0 0 {name=l119 sel=true lab=vdd}
T {sources off in power-down} 2460 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1040 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1010 0 0 {name=l120 sel=true lab=vdd}
C {devices/lab_pin.sym} 2420 1070 0 0 {name=l121 sel=true lab=cm_i}
C {devices/lab_pin.sym} 2380 1040 0 0 {name=l122 sel=true lab=pd_b}
C {devices/lab_pin.sym} 2420 1040 0 0 {name=l123 sel=true lab=vdd}
T {Common-mode reference} 2400 1200 0 0 0.3 0.3 {}
T {The outputs sit above the pair drains by 0.29 of the room to vdd, so the cascodes keep their margin when hot and the PMOS sources keep theirs at 1.62 V.} 2400 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 1340 0 0 {name=R9 W=0.69 L=180 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 1310 0 0 {name=l240 sel=true lab=vdd}
C {devices/lab_pin.sym} 2440 1370 0 0 {name=l241 sel=true lab=cmref}
C {devices/lab_pin.sym} 2420 1340 0 0 {name=l242 sel=true lab=vss}
T {upper leg, 10 uA at 1.8 V} 2480 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2440 1480 0 0 {name=R10 W=0.69 L=165 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 1450 0 0 {name=l243 sel=true lab=cmref}
C {devices/lab_pin.sym} 2440 1510 0 0 {name=l244 sel=true lab=d1}
C {devices/lab_pin.sym} 2420 1480 0 0 {name=l245 sel=true lab=vss}
T {senses the pair drains, differential current cancels} 2480 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1480 0 0 {name=R11 W=0.69 L=165 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 1450 0 0 {name=l246 sel=true lab=cmref}
C {devices/lab_pin.sym} 2700 1510 0 0 {name=l247 sel=true lab=d2}
C {devices/lab_pin.sym} 2680 1480 0 0 {name=l248 sel=true lab=vss}
