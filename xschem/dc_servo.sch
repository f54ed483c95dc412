v {xschem version=3.4.7 file_version=1.2 drawn wired sheet; sizes written by achene-loop schematic}
G {}
K {}
V {}
S {}
E {}
T {dc_servo} -300 -760 0 0 0.8 0.8 {}
T {Drawn sheet, placed once by a script that is not kept; achene-loop schematic writes the sizes (W, L, nf, mult) and the figures at tt from design/cp_filter.json.} -300 -700 0 0 0.35 0.35 {}
T {Bias from IBIAS} 0 -460 0 0 0.4 0.4 {}
T {34.2 nA from IBIAS, 0.85 nA to BN at tt} 0 0 0 0 0.3 0.3 {annotation=ds_bias}
T {nfet transconductor, folded: VMULT side into TRIM, VCTRL side out of it} 550 -460 0 0 0.4 0.4 {}
T {tails 0.87 and 0.84 nA at tt; inputs split 12 ways} 550 0 0 0 0.3 0.3 {annotation=ds_tails}
T {pfet transconductor, folded: VCTRL side into TRIM, VMULT side out of it} 550 160 0 0 0.4 0.4 {}
T {Integrator and clamp} 2550 -460 0 0 0.4 0.4 {}
T {integrator 49.4 pF at tt} 2550 80 0 0 0.3 0.3 {annotation=ds_clamp}
T {Boost down: pfet comparator, switched sink} 3400 -460 0 0 0.4 0.4 {}
T {Boost up: nfet comparator, switched source} 4400 -460 0 0 0.4 0.4 {}
T {boost 33 nA down, 34 nA up at tt} 3400 80 0 0 0.3 0.3 {annotation=ds_boost}
T {unity gain 36.0 Hz at most at tt, 58.7 Hz at ss_cold (R from its card), target 70 Hz} -300 200 0 0 0.35 0.35 {annotation=ds_unity}
N -300 -600 -250 -600 {lab=}
N -300 -560 -250 -560 {lab=}
N -300 -520 -250 -520 {lab=}
N -300 -480 -250 -480 {lab=}
N -300 -440 -250 -440 {lab=}
N -300 -400 -250 -400 {lab=}
N 20 -270 20 -240 {lab=}
N 20 -240 20 -210 {lab=}
N 20 -330 20 -350 {lab=}
N 20 -150 20 -130 {lab=}
N -20 -300 -40 -300 {lab=}
N -40 -300 -40 -270 {lab=}
N -40 -270 20 -270 {lab=}
N -20 -180 -50 -180 {lab=}
N 270 -270 270 -240 {lab=}
N 270 -240 270 -210 {lab=}
N 270 -330 270 -350 {lab=}
N 270 -150 270 -130 {lab=}
N 230 -300 200 -300 {lab=}
N 230 -180 210 -180 {lab=}
N 210 -180 210 -210 {lab=}
N 210 -210 270 -210 {lab=}
N 620 -270 620 -240 {lab=}
N 620 -240 620 -210 {lab=}
N 620 -150 620 -120 {lab=}
N 620 -120 620 -90 {lab=}
N 620 -330 620 -350 {lab=}
N 620 -30 620 -10 {lab=}
N 580 -300 560 -300 {lab=}
N 560 -300 560 -270 {lab=}
N 560 -270 620 -270 {lab=}
N 580 -180 550 -180 {lab=}
N 580 -60 550 -60 {lab=}
N 870 -270 870 -240 {lab=}
N 870 -240 870 -210 {lab=}
N 870 -330 870 -350 {lab=}
N 870 -150 870 -130 {lab=}
N 830 -300 810 -300 {lab=}
N 810 -300 810 -270 {lab=}
N 810 -270 870 -270 {lab=}
N 830 -180 800 -180 {lab=}
N 1030 -300 1000 -300 {lab=}
N 1270 -270 1270 -240 {lab=}
N 1270 -240 1270 -210 {lab=}
N 1270 -330 1270 -350 {lab=}
N 1270 -150 1270 -130 {lab=}
N 1230 -300 1200 -300 {lab=}
N 1230 -180 1210 -180 {lab=}
N 1210 -180 1210 -210 {lab=}
N 1210 -210 1270 -210 {lab=}
N 1430 -180 1400 -180 {lab=}
N 1630 -180 1600 -180 {lab=}
N 1830 -180 1800 -180 {lab=}
N 1070 -330 1070 -350 {lab=}
N 1070 -270 1070 -250 {lab=}
N 1470 -210 1470 -230 {lab=}
N 1470 -150 1470 -130 {lab=}
N 1670 -210 1670 -230 {lab=}
N 1670 -150 1670 -130 {lab=}
N 1870 -210 1870 -230 {lab=}
N 1870 -150 1870 -130 {lab=}
N 620 350 620 380 {lab=}
N 620 380 620 410 {lab=}
N 620 470 620 500 {lab=}
N 620 500 620 530 {lab=}
N 620 290 620 270 {lab=}
N 620 590 620 610 {lab=}
N 580 320 550 320 {lab=}
N 580 440 550 440 {lab=}
N 580 560 560 560 {lab=}
N 560 560 560 530 {lab=}
N 560 530 620 530 {lab=}
N 870 470 870 500 {lab=}
N 870 500 870 530 {lab=}
N 870 410 870 390 {lab=}
N 870 590 870 610 {lab=}
N 830 440 800 440 {lab=}
N 830 560 810 560 {lab=}
N 810 560 810 530 {lab=}
N 810 530 870 530 {lab=}
N 1030 560 1000 560 {lab=}
N 1270 470 1270 500 {lab=}
N 1270 500 1270 530 {lab=}
N 1270 410 1270 390 {lab=}
N 1270 590 1270 610 {lab=}
N 1230 440 1210 440 {lab=}
N 1210 440 1210 470 {lab=}
N 1210 470 1270 470 {lab=}
N 1230 560 1200 560 {lab=}
N 1430 440 1400 440 {lab=}
N 1630 440 1600 440 {lab=}
N 1830 440 1800 440 {lab=}
N 1070 530 1070 510 {lab=}
N 1070 590 1070 610 {lab=}
N 1470 410 1470 390 {lab=}
N 1470 470 1470 490 {lab=}
N 1670 410 1670 390 {lab=}
N 1670 470 1670 490 {lab=}
N 1870 410 1870 390 {lab=}
N 1870 470 1870 490 {lab=}
N 2580 -300 2550 -300 {lab=}
N 2620 -330 2620 -350 {lab=}
N 2620 -270 2620 -250 {lab=}
N 2870 -270 2870 -240 {lab=}
N 2870 -240 2870 -210 {lab=}
N 2870 -150 2870 -120 {lab=}
N 2870 -120 2870 -90 {lab=}
N 2870 -330 2870 -350 {lab=}
N 2870 -30 2870 -10 {lab=}
N 2830 -300 2810 -300 {lab=}
N 2810 -300 2810 -270 {lab=}
N 2810 -270 2870 -270 {lab=}
N 2830 -180 2810 -180 {lab=}
N 2810 -180 2810 -150 {lab=}
N 2810 -150 2870 -150 {lab=}
N 2830 -60 2800 -60 {lab=}
N 3080 -180 3050 -180 {lab=}
N 3120 -210 3120 -230 {lab=}
N 3120 -150 3120 -130 {lab=}
N 3470 -270 3470 -240 {lab=}
N 3470 -240 3470 -210 {lab=}
N 3470 -150 3470 -120 {lab=}
N 3470 -120 3470 -90 {lab=}
N 3470 -330 3470 -350 {lab=}
N 3470 -30 3470 -10 {lab=}
N 3430 -300 3400 -300 {lab=}
N 3430 -180 3400 -180 {lab=}
N 3430 -60 3410 -60 {lab=}
N 3410 -60 3410 -90 {lab=}
N 3410 -90 3470 -90 {lab=}
N 3720 -150 3720 -120 {lab=}
N 3720 -120 3720 -90 {lab=}
N 3720 -210 3720 -230 {lab=}
N 3720 -30 3720 -10 {lab=}
N 3680 -180 3650 -180 {lab=}
N 3680 -60 3650 -60 {lab=}
N 3880 -60 3850 -60 {lab=}
N 3920 -90 3920 -110 {lab=}
N 3920 -30 3920 -10 {lab=}
N 4120 -150 4120 -120 {lab=}
N 4120 -120 4120 -90 {lab=}
N 4120 -210 4120 -230 {lab=}
N 4120 -30 4120 -10 {lab=}
N 4080 -180 4050 -180 {lab=}
N 4080 -60 4050 -60 {lab=}
N 4470 -270 4470 -240 {lab=}
N 4470 -240 4470 -210 {lab=}
N 4470 -150 4470 -120 {lab=}
N 4470 -120 4470 -90 {lab=}
N 4470 -330 4470 -350 {lab=}
N 4470 -30 4470 -10 {lab=}
N 4430 -300 4410 -300 {lab=}
N 4410 -300 4410 -270 {lab=}
N 4410 -270 4470 -270 {lab=}
N 4430 -180 4400 -180 {lab=}
N 4430 -60 4400 -60 {lab=}
N 4720 -270 4720 -240 {lab=}
N 4720 -240 4720 -210 {lab=}
N 4720 -330 4720 -350 {lab=}
N 4720 -150 4720 -130 {lab=}
N 4680 -300 4650 -300 {lab=}
N 4680 -180 4650 -180 {lab=}
N 4880 -420 4850 -420 {lab=}
N 4920 -450 4920 -470 {lab=}
N 4920 -390 4920 -370 {lab=}
N 5120 -270 5120 -240 {lab=}
N 5120 -240 5120 -210 {lab=}
N 5120 -330 5120 -350 {lab=}
N 5120 -150 5120 -130 {lab=}
N 5080 -300 5050 -300 {lab=}
N 5080 -180 5050 -180 {lab=}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {lab_pin.sym} -250 -600 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {lab_pin.sym} -250 -560 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -520 0 0 {name=p3 lab=IBIAS}
C {lab_pin.sym} -250 -520 2 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {iopin.sym} -300 -480 0 0 {name=p4 lab=VCTRL}
C {lab_pin.sym} -250 -480 2 0 {name=l4 sig_type=std_logic lab=VCTRL}
C {iopin.sym} -300 -440 0 0 {name=p5 lab=VMULT}
C {lab_pin.sym} -250 -440 2 0 {name=l5 sig_type=std_logic lab=VMULT}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=TRIM}
C {lab_pin.sym} -250 -400 2 0 {name=l6 sig_type=std_logic lab=TRIM}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MB2 W=1 L=8 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -300 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -180 0 0 {name=MB1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -180 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -240 2 0 {name=l9 sig_type=std_logic lab=BP}
C {lab_pin.sym} 20 -350 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -130 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -50 -180 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=MB3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -300 2 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 -180 0 0 {name=MB4 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 270 -180 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -240 2 0 {name=l15 sig_type=std_logic lab=BN}
C {lab_pin.sym} 270 -350 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -130 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -300 0 0 {name=l18 sig_type=std_logic lab=BP}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MLP1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -300 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MIN1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MTN W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -60 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -240 2 0 {name=l22 sig_type=std_logic lab=LP1}
C {lab_pin.sym} 620 -120 2 0 {name=l23 sig_type=std_logic lab=TN}
C {lab_pin.sym} 620 -350 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -10 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 -180 0 0 {name=l26 sig_type=std_logic lab=VMULT}
C {lab_pin.sym} 550 -60 0 0 {name=l27 sig_type=std_logic lab=BN}
C {sky130_fd_pr/pfet_01v8.sym} 850 -300 0 0 {name=MLP3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -300 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 -180 0 0 {name=MIN2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -180 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -240 2 0 {name=l30 sig_type=std_logic lab=LP2}
C {lab_pin.sym} 870 -350 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -130 2 0 {name=l32 sig_type=std_logic lab=TN}
C {lab_pin.sym} 800 -180 0 0 {name=l33 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -300 0 0 {name=MLP2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 -300 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 -300 0 0 {name=l35 sig_type=std_logic lab=LP1}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=MLP4 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -300 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 -180 0 0 {name=MLN3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 -180 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 -240 2 0 {name=l38 sig_type=std_logic lab=NF}
C {lab_pin.sym} 1270 -350 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 -130 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 -300 0 0 {name=l41 sig_type=std_logic lab=LP2}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -180 0 0 {name=MLN4 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 -180 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 -180 0 0 {name=l43 sig_type=std_logic lab=NF}
C {sky130_fd_pr/nfet_01v8.sym} 1650 -180 0 0 {name=MIN1D W=2 L=4 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 -180 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -180 0 0 {name=l45 sig_type=std_logic lab=VMULT}
C {sky130_fd_pr/nfet_01v8.sym} 1850 -180 0 0 {name=MIN2D W=2 L=4 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 -180 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -180 0 0 {name=l47 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1070 -350 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1070 -250 2 0 {name=l49 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 1470 -230 2 0 {name=l50 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 1470 -130 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 -230 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 -130 2 0 {name=l53 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1870 -230 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1870 -130 2 0 {name=l55 sig_type=std_logic lab=TN}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MTP W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MIP1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 440 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MLN1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 560 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 380 2 0 {name=l59 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 500 2 0 {name=l60 sig_type=std_logic lab=LN1}
C {lab_pin.sym} 620 270 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 610 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 320 0 0 {name=l63 sig_type=std_logic lab=BP}
C {lab_pin.sym} 550 440 0 0 {name=l64 sig_type=std_logic lab=VMULT}
C {sky130_fd_pr/pfet_01v8.sym} 850 440 0 0 {name=MIP2 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 440 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 560 0 0 {name=MLN5 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 560 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 500 2 0 {name=l67 sig_type=std_logic lab=LN2}
C {lab_pin.sym} 870 390 2 0 {name=l68 sig_type=std_logic lab=TP}
C {lab_pin.sym} 870 610 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 440 0 0 {name=l70 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/nfet_01v8.sym} 1050 560 0 0 {name=MLN2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 560 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 560 0 0 {name=l72 sig_type=std_logic lab=LN1}
C {sky130_fd_pr/pfet_01v8.sym} 1250 440 0 0 {name=MLP5 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 440 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 560 0 0 {name=MLN6 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 560 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 500 2 0 {name=l75 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1270 390 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 610 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 560 0 0 {name=l78 sig_type=std_logic lab=LN2}
C {sky130_fd_pr/pfet_01v8.sym} 1450 440 0 0 {name=MLP6 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 440 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 440 0 0 {name=l80 sig_type=std_logic lab=PF}
C {sky130_fd_pr/pfet_01v8.sym} 1650 440 0 0 {name=MIP1D W=2 L=4 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 440 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 440 0 0 {name=l82 sig_type=std_logic lab=VMULT}
C {sky130_fd_pr/pfet_01v8.sym} 1850 440 0 0 {name=MIP2D W=2 L=4 nf=1 mult=11 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1870 440 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 440 0 0 {name=l84 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1070 510 2 0 {name=l85 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 1070 610 2 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 390 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 490 2 0 {name=l88 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 1670 390 2 0 {name=l89 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1670 490 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1870 390 2 0 {name=l91 sig_type=std_logic lab=TP}
C {lab_pin.sym} 1870 490 2 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -300 0 0 {name=MCI W=1100 L=8 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -300 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2550 -300 0 0 {name=l94 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 2620 -350 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2620 -250 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -300 0 0 {name=MH1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -300 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2850 -180 0 0 {name=MH2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -180 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -60 0 0 {name=MH3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -60 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 -240 2 0 {name=l100 sig_type=std_logic lab=H1}
C {lab_pin.sym} 2870 -120 2 0 {name=l101 sig_type=std_logic lab=CH}
C {lab_pin.sym} 2870 -350 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 -10 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2800 -60 0 0 {name=l104 sig_type=std_logic lab=BN}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -180 0 0 {name=MHC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -180 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3050 -180 0 0 {name=l106 sig_type=std_logic lab=CH}
C {lab_pin.sym} 3120 -230 2 0 {name=l107 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 3120 -130 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -300 0 0 {name=MQT W=1 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -300 2 0 {name=l109 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -180 0 0 {name=MQA W=1 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -180 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -60 0 0 {name=MQLA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3470 -60 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 -240 2 0 {name=l112 sig_type=std_logic lab=QT}
C {lab_pin.sym} 3470 -120 2 0 {name=l113 sig_type=std_logic lab=QA}
C {lab_pin.sym} 3470 -350 2 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3470 -10 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3400 -300 0 0 {name=l116 sig_type=std_logic lab=BP}
C {lab_pin.sym} 3400 -180 0 0 {name=l117 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -180 0 0 {name=MQB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -180 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -60 0 0 {name=MQLB W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -60 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 -120 2 0 {name=l120 sig_type=std_logic lab=QB}
C {lab_pin.sym} 3720 -230 2 0 {name=l121 sig_type=std_logic lab=QT}
C {lab_pin.sym} 3720 -10 2 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 -180 0 0 {name=l123 sig_type=std_logic lab=VMULT}
C {lab_pin.sym} 3650 -60 0 0 {name=l124 sig_type=std_logic lab=QA}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -60 0 0 {name=MQP W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -60 2 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3850 -60 0 0 {name=l126 sig_type=std_logic lab=BN}
C {lab_pin.sym} 3920 -110 2 0 {name=l127 sig_type=std_logic lab=QB}
C {lab_pin.sym} 3920 -10 2 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -180 0 0 {name=MQS W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -180 2 0 {name=l129 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4100 -60 0 0 {name=MQK W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4120 -60 2 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 -120 2 0 {name=l131 sig_type=std_logic lab=QS}
C {lab_pin.sym} 4120 -230 2 0 {name=l132 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 4120 -10 2 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4050 -180 0 0 {name=l134 sig_type=std_logic lab=QB}
C {lab_pin.sym} 4050 -60 0 0 {name=l135 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 4450 -300 0 0 {name=MRLC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4470 -300 2 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4450 -180 0 0 {name=MRC W=1 L=4 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4470 -180 2 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4450 -60 0 0 {name=MRT W=1 L=8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4470 -60 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4470 -240 2 0 {name=l139 sig_type=std_logic lab=RC}
C {lab_pin.sym} 4470 -120 2 0 {name=l140 sig_type=std_logic lab=RT}
C {lab_pin.sym} 4470 -350 2 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4470 -10 2 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 -180 0 0 {name=l143 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 4400 -60 0 0 {name=l144 sig_type=std_logic lab=BN}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -300 0 0 {name=MRLD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -300 2 0 {name=l145 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -180 0 0 {name=MRD W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -180 2 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 -240 2 0 {name=l147 sig_type=std_logic lab=RD}
C {lab_pin.sym} 4720 -350 2 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 -130 2 0 {name=l149 sig_type=std_logic lab=RT}
C {lab_pin.sym} 4650 -300 0 0 {name=l150 sig_type=std_logic lab=RC}
C {lab_pin.sym} 4650 -180 0 0 {name=l151 sig_type=std_logic lab=VMULT}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -420 0 0 {name=MRP W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 -420 2 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4850 -420 0 0 {name=l153 sig_type=std_logic lab=BP}
C {lab_pin.sym} 4920 -470 2 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 -370 2 0 {name=l155 sig_type=std_logic lab=RD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -300 0 0 {name=MRK W=1 L=8 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -300 2 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 5100 -180 0 0 {name=MRS W=1 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5120 -180 2 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 -240 2 0 {name=l158 sig_type=std_logic lab=RS}
C {lab_pin.sym} 5120 -350 2 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5120 -130 2 0 {name=l160 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 5050 -300 0 0 {name=l161 sig_type=std_logic lab=BP}
C {lab_pin.sym} 5050 -180 0 0 {name=l162 sig_type=std_logic lab=RD}
