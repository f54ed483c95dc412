v {xschem version=3.4.7 file_version=1.2 drawn wired sheet; sizes written by achene-loop schematic}
G {}
K {}
V {}
S {}
E {}
T {cap_multiplier} -500 -800 0 0 0.8 0.8 {}
T {Drawn sheet, placed once by a script that is not kept; achene-loop schematic writes the sizes (W, L, nf, mult, MF) and the figures at tt from design/cp_filter.json.} -500 -740 0 0 0.35 0.35 {}
T {Sense unit MN0 and mirror MN1 (M units)} -150 520 0 0 0.4 0.4 {}
T {I0 sources without cascodes, 19 x I0 with the trim, and the VCASN bias} -400 -680 0 0 0.4 0.4 {}
T {I0 6.5 uA sunk from IREF} -520 -180 0 0 0.3 0.3 {annotation=cm_i0}
T {A 0.599 V at tt} 40 120 0 0 0.3 0.3 {annotation=cm_a}
T {D0 0.150 V, D1 0.152 V at tt} 40 300 0 0 0.3 0.3 {annotation=cm_drain}
T {VCASN 0.898 V at tt} 640 40 0 0 0.3 0.3 {annotation=cm_vcasn}
T {no source cascode; IREF 0.718 V, error -0.36 uA at the nominal TRIM at tt} 520 -120 0 0 0.3 0.3 {annotation=cm_source}
T {VDD 138.3 uA at tt, M = 19} 600 -560 0 0 0.3 0.3 {annotation=cm_supply}
N -20 400 -40 400 {lab=}
N -40 400 -40 470 {lab=}
N 280 400 260 400 {lab=}
N 260 400 260 470 {lab=}
N -100 470 260 470 {lab=}
N -20 280 -40 280 {lab=}
N -40 280 -40 340 {lab=}
N 20 370 20 325 {lab=}
N 20 325 20 310 {lab=}
N 280 280 260 280 {lab=}
N 260 280 260 340 {lab=}
N 320 370 320 325 {lab=}
N 320 325 320 310 {lab=}
N -40 340 540 340 {lab=}
N 540 340 540 60 {lab=}
N 540 60 620 60 {lab=}
N 20 250 20 100 {lab=}
N 20 100 20 -20 {lab=}
N 20 100 -100 100 {lab=}
N -100 100 -100 470 {lab=}
N -200 10 -200 -20 {lab=}
N -200 -20 20 -20 {lab=}
N -320 -400 -340 -400 {lab=}
N -340 -400 -340 -470 {lab=}
N -20 -400 -40 -400 {lab=}
N -40 -400 -40 -470 {lab=}
N 280 -400 260 -400 {lab=}
N 260 -400 260 -470 {lab=}
N 580 -400 560 -400 {lab=}
N 560 -400 560 -470 {lab=}
N -360 -470 560 -470 {lab=}
N 430 -400 410 -400 {lab=}
N 410 -400 410 -520 {lab=}
N 470 -370 470 -345 {lab=}
N 470 -345 320 -345 {lab=}
N -280 -200 -360 -200 {lab=}
N -360 -200 -360 -470 {lab=}
N -440 -200 -360 -200 {lab=}
N 320 0 320 250 {lab=}
N 480 0 320 0 {lab=}
N 620 -370 620 60 {lab=}
N 620 60 620 100 {lab=}
N 620 100 620 130 {lab=}
N 580 160 560 160 {lab=}
N 560 160 560 100 {lab=}
N 560 100 620 100 {lab=}
N 580 280 560 280 {lab=}
N 560 280 560 160 {lab=}
N 620 190 620 250 {lab=}
N -280 -370 -280 -200 {lab=}
N 20 -370 20 -20 {lab=}
N 320 -370 320 -345 {lab=}
N 320 -345 320 0 {lab=}
C {iopin.sym} -500 -640 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 -600 0 0 {name=p2 lab=VSS}
C {iopin.sym} 410 -520 0 0 {name=p3 lab=TRIM}
C {iopin.sym} -440 -200 0 0 {name=p4 lab=IREF}
C {iopin.sym} 480 0 0 0 {name=p5 lab=VMULT}
C {lab_pin.sym} -500 -640 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -600 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 430 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 280 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 325 0 0 {name=l8 sig_type=std_logic lab=D0}
C {lab_pin.sym} 320 280 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 325 0 0 {name=l10 sig_type=std_logic lab=D1}
C {lab_pin.sym} 20 100 2 0 {name=l11 sig_type=std_logic lab=A}
C {lab_pin.sym} -200 70 2 0 {name=l12 sig_type=std_logic lab=VMULT}
C {lab_pin.sym} -280 -430 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -280 -400 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -430 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -430 2 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -400 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -430 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -430 2 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -400 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 160 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 280 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 310 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 60 2 0 {name=l33 sig_type=std_logic lab=VCASN}
C {lab_pin.sym} 620 190 2 0 {name=l34 sig_type=std_logic lab=XN1}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN0 W=20 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN1 W=20 L=0.5 nf=4 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MC0 W=2.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MC1 W=2.5 L=0.5 nf=1 mult=19 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 40 0 0 {name=C1 W=27.58 L=27.58 MF=9 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=MPR W=100 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MP0 W=100 L=4 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MP1 W=100 L=4 nf=20 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=MPB W=25 L=4 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 -400 0 0 {name=MPT W=100 L=4 nf=20 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNB1 W=0.6 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MNB2 W=0.75 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
