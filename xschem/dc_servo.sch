v {xschem version=3.4.7 file_version=1.2 drawn wired sheet; sizes written by achene-loop schematic}
G {}
K {}
V {}
S {}
E {}
T {dc_servo} -300 -760 0 0 0.8 0.8 {}
T {Drawn sheet, placed once by a script that is not kept; achene-loop schematic writes the sizes (W, L, nf, mult) and the figures at tt from design/cp_filter.json.} -300 -700 0 0 0.35 0.35 {}
T {Bias from IBIAS} 0 -460 0 0 0.4 0.4 {}
T {31.3 nA from IBIAS, 0.78 nA to BN at tt} 0 0 0 0 0.3 0.3 {annotation=ds_bias}
T {nfet transconductor, folded: VMULT side into TRIM, VCTRL side out of it; pfet diodes closed through nfet followers} 550 -460 0 0 0.4 0.4 {}
T {tails 0.80 and 0.77 nA at tt; inputs split 8 ways} 550 0 0 0 0.3 0.3 {annotation=ds_tails}
T {pfet transconductor, folded: VCTRL side into TRIM, VMULT side out of it} 550 160 0 0 0.4 0.4 {}
T {Integrator and clamp} 2800 -460 0 0 0.4 0.4 {}
T {integrator 48.5 pF at tt} 2800 80 0 0 0.3 0.3 {annotation=ds_clamp}
T {Decision transconductor, nfet pair: pfet diodes closed through nfet followers} 3650 -460 0 0 0.4 0.4 {}
T {Decision transconductor, pfet pair} 3650 160 0 0 0.4 0.4 {}
T {Boost down: copies of the decision currents, inverter, switched sink} 5000 -460 0 0 0.4 0.4 {}
T {Boost up: copies of the decision currents, inverter, switched source} 6100 -460 0 0 0.4 0.4 {}
T {boost 31 nA down, 31 nA up at tt} 5000 80 0 0 0.3 0.3 {annotation=ds_boost}
T {unity gain 40.9 Hz at most at tt, 65.0 Hz at ss_cold (R from its card), target 70 Hz} -300 200 0 0 0.35 0.35 {annotation=ds_unity}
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
N 620 -330 620 -350 {lab=}
N 620 -270 620 -240 {lab=}
N 620 -240 620 -210 {lab=}
N 580 -180 550 -180 {lab=}
N 620 -240 830 -240 {lab=}
N 620 -150 620 -120 {lab=}
N 620 -120 620 -90 {lab=}
N 580 -60 550 -60 {lab=}
N 620 -30 620 -10 {lab=}
N 870 -270 870 -290 {lab=}
N 870 -210 870 -180 {lab=}
N 870 -180 870 -150 {lab=}
N 830 -120 800 -120 {lab=}
N 870 -90 870 -70 {lab=}
N 870 -180 960 -180 {lab=}
N 960 -180 960 -380 {lab=}
N 960 -380 560 -380 {lab=}
N 560 -380 560 -300 {lab=}
N 560 -300 580 -300 {lab=}
N 1120 -330 1120 -350 {lab=}
N 1120 -270 1120 -240 {lab=}
N 1120 -240 1120 -210 {lab=}
N 1080 -180 1050 -180 {lab=}
N 1120 -240 1330 -240 {lab=}
N 1120 -150 1120 -130 {lab=}
N 1370 -270 1370 -290 {lab=}
N 1370 -210 1370 -180 {lab=}
N 1370 -180 1370 -150 {lab=}
N 1330 -120 1300 -120 {lab=}
N 1370 -90 1370 -70 {lab=}
N 1370 -180 1460 -180 {lab=}
N 1460 -180 1460 -380 {lab=}
N 1460 -380 1060 -380 {lab=}
N 1060 -380 1060 -300 {lab=}
N 1060 -300 1080 -300 {lab=}
N 1580 -300 1550 -300 {lab=}
N 1620 -330 1620 -350 {lab=}
N 1620 -270 1620 -250 {lab=}
N 1780 -300 1750 -300 {lab=}
N 1820 -330 1820 -350 {lab=}
N 1820 -270 1820 -240 {lab=}
N 1820 -240 1820 -210 {lab=}
N 1780 -180 1760 -180 {lab=}
N 1760 -180 1760 -210 {lab=}
N 1760 -210 1820 -210 {lab=}
N 1820 -150 1820 -130 {lab=}
N 1980 -180 1950 -180 {lab=}
N 2020 -210 2020 -230 {lab=}
N 2020 -150 2020 -130 {lab=}
N 2180 -180 2150 -180 {lab=}
N 2220 -210 2220 -230 {lab=}
N 2220 -150 2220 -130 {lab=}
N 2380 -180 2350 -180 {lab=}
N 2420 -210 2420 -230 {lab=}
N 2420 -150 2420 -130 {lab=}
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
N 2830 -300 2800 -300 {lab=}
N 2870 -330 2870 -350 {lab=}
N 2870 -270 2870 -250 {lab=}
N 3120 -270 3120 -240 {lab=}
N 3120 -240 3120 -210 {lab=}
N 3120 -150 3120 -120 {lab=}
N 3120 -120 3120 -90 {lab=}
N 3120 -330 3120 -350 {lab=}
N 3120 -30 3120 -10 {lab=}
N 3080 -300 3060 -300 {lab=}
N 3060 -300 3060 -270 {lab=}
N 3060 -270 3120 -270 {lab=}
N 3080 -180 3060 -180 {lab=}
N 3060 -180 3060 -150 {lab=}
N 3060 -150 3120 -150 {lab=}
N 3080 -60 3050 -60 {lab=}
N 3330 -180 3300 -180 {lab=}
N 3370 -210 3370 -230 {lab=}
N 3370 -150 3370 -130 {lab=}
N 3720 -330 3720 -350 {lab=}
N 3720 -270 3720 -240 {lab=}
N 3720 -240 3720 -210 {lab=}
N 3680 -180 3650 -180 {lab=}
N 3720 -240 3930 -240 {lab=}
N 3970 -270 3970 -290 {lab=}
N 3970 -210 3970 -180 {lab=}
N 3970 -180 3970 -150 {lab=}
N 3930 -120 3900 -120 {lab=}
N 3970 -90 3970 -70 {lab=}
N 3970 -180 4060 -180 {lab=}
N 4060 -180 4060 -380 {lab=}
N 4060 -380 3660 -380 {lab=}
N 3660 -380 3660 -300 {lab=}
N 3660 -300 3680 -300 {lab=}
N 3720 -150 3720 -120 {lab=}
N 3720 -120 3720 -90 {lab=}
N 3680 -60 3650 -60 {lab=}
N 3720 -30 3720 -10 {lab=}
N 4220 -330 4220 -350 {lab=}
N 4220 -270 4220 -240 {lab=}
N 4220 -240 4220 -210 {lab=}
N 4180 -180 4150 -180 {lab=}
N 4220 -240 4430 -240 {lab=}
N 4470 -270 4470 -290 {lab=}
N 4470 -210 4470 -180 {lab=}
N 4470 -180 4470 -150 {lab=}
N 4430 -120 4400 -120 {lab=}
N 4470 -90 4470 -70 {lab=}
N 4470 -180 4560 -180 {lab=}
N 4560 -380 4160 -380 {lab=}
N 4160 -380 4160 -300 {lab=}
N 4160 -300 4180 -300 {lab=}
N 4220 -150 4220 -130 {lab=}
N 4560 -180 4560 -300 {lab=}
N 4560 -300 4560 -380 {lab=}
N 4560 -300 4680 -300 {lab=}
N 4720 -330 4720 -350 {lab=}
N 4720 -270 4720 -240 {lab=}
N 4720 -240 4720 -210 {lab=}
N 4680 -180 4660 -180 {lab=}
N 4660 -180 4660 -210 {lab=}
N 4660 -210 4720 -210 {lab=}
N 4720 -150 4720 -130 {lab=}
N 3720 350 3720 380 {lab=}
N 3720 380 3720 410 {lab=}
N 3720 470 3720 500 {lab=}
N 3720 500 3720 530 {lab=}
N 3720 290 3720 270 {lab=}
N 3720 590 3720 610 {lab=}
N 3680 320 3650 320 {lab=}
N 3680 440 3650 440 {lab=}
N 3680 560 3660 560 {lab=}
N 3660 560 3660 530 {lab=}
N 3660 530 3720 530 {lab=}
N 3720 380 3970 380 {lab=}
N 3970 380 3970 410 {lab=}
N 3970 470 3970 500 {lab=}
N 3970 500 3970 530 {lab=}
N 3970 590 3970 610 {lab=}
N 3930 440 3900 440 {lab=}
N 3930 560 3910 560 {lab=}
N 3910 560 3910 530 {lab=}
N 3910 530 3970 530 {lab=}
N 3970 500 4140 500 {lab=}
N 4140 500 4140 560 {lab=}
N 4140 560 4180 560 {lab=}
N 4220 470 4220 500 {lab=}
N 4220 500 4220 530 {lab=}
N 4220 410 4220 390 {lab=}
N 4220 590 4220 610 {lab=}
N 4180 440 4160 440 {lab=}
N 4160 440 4160 470 {lab=}
N 4160 470 4220 470 {lab=}
N 5030 -300 5000 -300 {lab=}
N 5070 -330 5070 -350 {lab=}
N 5070 -270 5070 -240 {lab=}
N 5070 -240 5070 -210 {lab=}
N 5030 -180 5000 -180 {lab=}
N 5070 -150 5070 -130 {lab=}
N 5280 -300 5250 -300 {lab=}
N 5320 -330 5320 -350 {lab=}
N 5320 -270 5320 -240 {lab=}
N 5320 -240 5320 -210 {lab=}
N 5280 -180 5250 -180 {lab=}
N 5320 -150 5320 -130 {lab=}
N 5070 -240 5320 -240 {lab=}
N 5320 -240 5510 -240 {lab=}
N 5570 -330 5570 -350 {lab=}
N 5570 -150 5570 -130 {lab=}
N 5530 -300 5510 -300 {lab=}
N 5510 -300 5510 -240 {lab=}
N 5510 -240 5510 -180 {lab=}
N 5510 -180 5530 -180 {lab=}
N 5570 -270 5570 -240 {lab=}
N 5570 -240 5570 -210 {lab=}
N 5570 -240 5650 -240 {lab=}
N 5650 -240 5650 -180 {lab=}
N 5650 -180 5780 -180 {lab=}
N 5820 -210 5820 -230 {lab=}
N 5820 -150 5820 -120 {lab=}
N 5820 -120 5820 -90 {lab=}
N 5780 -60 5750 -60 {lab=}
N 5820 -30 5820 -10 {lab=}
N 6130 -300 6100 -300 {lab=}
N 6170 -330 6170 -350 {lab=}
N 6170 -270 6170 -240 {lab=}
N 6170 -240 6170 -210 {lab=}
N 6130 -180 6100 -180 {lab=}
N 6170 -150 6170 -130 {lab=}
N 6380 -300 6350 -300 {lab=}
N 6420 -330 6420 -350 {lab=}
N 6420 -270 6420 -240 {lab=}
N 6420 -240 6420 -210 {lab=}
N 6380 -180 6350 -180 {lab=}
N 6420 -150 6420 -130 {lab=}
N 6170 -240 6420 -240 {lab=}
N 6420 -240 6610 -240 {lab=}
N 6670 -330 6670 -350 {lab=}
N 6670 -150 6670 -130 {lab=}
N 6630 -300 6610 -300 {lab=}
N 6610 -300 6610 -240 {lab=}
N 6610 -240 6610 -180 {lab=}
N 6610 -180 6630 -180 {lab=}
N 6670 -270 6670 -240 {lab=}
N 6670 -240 6670 -210 {lab=}
N 6670 -240 6750 -240 {lab=}
N 6750 -240 6750 -180 {lab=}
N 6750 -180 6880 -180 {lab=}
N 6880 -300 6850 -300 {lab=}
N 6920 -330 6920 -350 {lab=}
N 6920 -270 6920 -240 {lab=}
N 6920 -240 6920 -210 {lab=}
N 6920 -150 6920 -130 {lab=}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MLP1 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -300 2 0 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -350 2 0 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -240 0 0 {name=l165 sig_type=std_logic lab=LP1}
C {sky130_fd_pr/nfet_01v8.sym} 600 -180 0 0 {name=MIN1 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -180 2 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 -180 0 0 {name=l167 sig_type=std_logic lab=VMULT}
C {lab_pin.sym} 620 -120 2 0 {name=l168 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=MTN W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -60 2 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 -60 0 0 {name=l170 sig_type=std_logic lab=BN}
C {lab_pin.sym} 620 -10 2 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 850 -240 0 0 {name=MF1 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -240 2 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -290 2 0 {name=l173 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 -120 0 0 {name=MFS1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 -120 2 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -120 0 0 {name=l175 sig_type=std_logic lab=BN}
C {lab_pin.sym} 870 -70 2 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 -300 0 0 {name=l177 sig_type=std_logic lab=GP1}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MLP3 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -300 2 0 {name=l178 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -350 2 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -240 0 0 {name=l180 sig_type=std_logic lab=LP2}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -180 0 0 {name=MIN2 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -180 2 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1050 -180 0 0 {name=l182 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1120 -130 2 0 {name=l183 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -240 0 0 {name=MF2 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -240 2 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 -290 2 0 {name=l185 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -120 0 0 {name=MFS2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1370 -120 2 0 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -120 0 0 {name=l187 sig_type=std_logic lab=BN}
C {lab_pin.sym} 1370 -70 2 0 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -300 0 0 {name=l189 sig_type=std_logic lab=GP2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MLP2 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -300 2 0 {name=l190 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1550 -300 0 0 {name=l191 sig_type=std_logic lab=GP1}
C {lab_pin.sym} 1620 -350 2 0 {name=l192 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -250 2 0 {name=l193 sig_type=std_logic lab=TRIM}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MLP4 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -300 2 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1750 -300 0 0 {name=l195 sig_type=std_logic lab=GP2}
C {lab_pin.sym} 1820 -350 2 0 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -240 2 0 {name=l197 sig_type=std_logic lab=NF}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -180 0 0 {name=MLN3 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 2 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -130 2 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MLN4 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -180 2 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1950 -180 0 0 {name=l201 sig_type=std_logic lab=NF}
C {lab_pin.sym} 2020 -230 2 0 {name=l202 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 2020 -130 2 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -180 0 0 {name=MIN1D W=3 L=8 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -180 2 0 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2150 -180 0 0 {name=l205 sig_type=std_logic lab=VMULT}
C {lab_pin.sym} 2220 -230 2 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -130 2 0 {name=l207 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -180 0 0 {name=MIN2D W=3 L=8 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 2 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2350 -180 0 0 {name=l209 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 2420 -230 2 0 {name=l210 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 -130 2 0 {name=l211 sig_type=std_logic lab=TN}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MTP W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 320 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=MIP1 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 440 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 560 0 0 {name=MLN1 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 560 2 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 380 2 0 {name=l59 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 500 2 0 {name=l60 sig_type=std_logic lab=LN1}
C {lab_pin.sym} 620 270 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 610 2 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 550 320 0 0 {name=l63 sig_type=std_logic lab=BP}
C {lab_pin.sym} 550 440 0 0 {name=l64 sig_type=std_logic lab=VMULT}
C {sky130_fd_pr/pfet_01v8.sym} 850 440 0 0 {name=MIP2 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 440 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 850 560 0 0 {name=MLN5 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 560 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 500 2 0 {name=l67 sig_type=std_logic lab=LN2}
C {lab_pin.sym} 870 390 2 0 {name=l68 sig_type=std_logic lab=TP}
C {lab_pin.sym} 870 610 2 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 440 0 0 {name=l70 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/nfet_01v8.sym} 1050 560 0 0 {name=MLN2 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1070 560 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1000 560 0 0 {name=l72 sig_type=std_logic lab=LN1}
C {sky130_fd_pr/pfet_01v8.sym} 1250 440 0 0 {name=MLP5 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 440 2 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1250 560 0 0 {name=MLN6 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 560 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1270 500 2 0 {name=l75 sig_type=std_logic lab=PF}
C {lab_pin.sym} 1270 390 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 610 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1200 560 0 0 {name=l78 sig_type=std_logic lab=LN2}
C {sky130_fd_pr/pfet_01v8.sym} 1450 440 0 0 {name=MLP6 W=3 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 440 2 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 440 0 0 {name=l80 sig_type=std_logic lab=PF}
C {sky130_fd_pr/pfet_01v8.sym} 1650 440 0 0 {name=MIP1D W=3 L=8 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1670 440 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 440 0 0 {name=l82 sig_type=std_logic lab=VMULT}
C {sky130_fd_pr/pfet_01v8.sym} 1850 440 0 0 {name=MIP2D W=3 L=8 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/pfet_01v8.sym} 2850 -300 0 0 {name=MCI W=1100 L=8 nf=110 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2870 -300 2 0 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2800 -300 0 0 {name=l94 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 2870 -350 2 0 {name=l95 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2870 -250 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MH1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -300 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -180 0 0 {name=MH2 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -180 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -60 0 0 {name=MH3 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -60 2 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3120 -240 2 0 {name=l100 sig_type=std_logic lab=H1}
C {lab_pin.sym} 3120 -120 2 0 {name=l101 sig_type=std_logic lab=CH}
C {lab_pin.sym} 3120 -350 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3120 -10 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3050 -60 0 0 {name=l104 sig_type=std_logic lab=BN}
C {sky130_fd_pr/pfet_01v8.sym} 3350 -180 0 0 {name=MHC W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 -180 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3300 -180 0 0 {name=l106 sig_type=std_logic lab=CH}
C {lab_pin.sym} 3370 -230 2 0 {name=l107 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 3370 -130 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 -300 0 0 {name=MQP1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -300 2 0 {name=l260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -350 2 0 {name=l261 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 -240 0 0 {name=l262 sig_type=std_logic lab=QA1}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -180 0 0 {name=MQN1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -180 2 0 {name=l263 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 -180 0 0 {name=l264 sig_type=std_logic lab=VMULT}
C {lab_pin.sym} 3720 -120 2 0 {name=l271 sig_type=std_logic lab=QT}
C {sky130_fd_pr/nfet_01v8.sym} 3700 -60 0 0 {name=MTQ W=1 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 -60 2 0 {name=l272 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 -60 0 0 {name=l273 sig_type=std_logic lab=BN}
C {lab_pin.sym} 3720 -10 2 0 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -240 0 0 {name=MQF1 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -240 2 0 {name=l265 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3970 -290 2 0 {name=l266 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3950 -120 0 0 {name=MQG1 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 -120 2 0 {name=l267 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 -120 0 0 {name=l268 sig_type=std_logic lab=BN}
C {lab_pin.sym} 3970 -70 2 0 {name=l269 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3660 -300 0 0 {name=l270 sig_type=std_logic lab=QG1}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -300 0 0 {name=MQP2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -300 2 0 {name=l275 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -350 2 0 {name=l276 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 -240 0 0 {name=l277 sig_type=std_logic lab=QA2}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -180 0 0 {name=MQN2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -180 2 0 {name=l278 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4150 -180 0 0 {name=l279 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 4220 -130 2 0 {name=l280 sig_type=std_logic lab=QT}
C {sky130_fd_pr/nfet_01v8.sym} 4450 -240 0 0 {name=MQF2 W=12 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4470 -240 2 0 {name=l281 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4470 -290 2 0 {name=l282 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4450 -120 0 0 {name=MQG2 W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4470 -120 2 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4400 -120 0 0 {name=l284 sig_type=std_logic lab=BN}
C {lab_pin.sym} 4470 -70 2 0 {name=l285 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4160 -300 0 0 {name=l286 sig_type=std_logic lab=QG2}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -300 0 0 {name=MQP3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -300 2 0 {name=l287 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 -350 2 0 {name=l288 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4720 -240 2 0 {name=l289 sig_type=std_logic lab=QNF}
C {sky130_fd_pr/nfet_01v8.sym} 4700 -180 0 0 {name=MQL3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4720 -180 2 0 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4720 -130 2 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3700 320 0 0 {name=MTR W=1 L=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 320 2 0 {name=l292 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3700 440 0 0 {name=MRP1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 440 2 0 {name=l293 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3700 560 0 0 {name=MRL1 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3720 560 2 0 {name=l294 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3720 380 2 0 {name=l295 sig_type=std_logic lab=RT}
C {lab_pin.sym} 3720 500 2 0 {name=l296 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 3720 270 2 0 {name=l297 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3720 610 2 0 {name=l298 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 320 0 0 {name=l299 sig_type=std_logic lab=BP}
C {lab_pin.sym} 3650 440 0 0 {name=l300 sig_type=std_logic lab=VMULT}
C {sky130_fd_pr/pfet_01v8.sym} 3950 440 0 0 {name=MRP2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 440 2 0 {name=l301 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3950 560 0 0 {name=MRL2 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3970 560 2 0 {name=l302 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3970 500 2 0 {name=l303 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 3970 610 2 0 {name=l304 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 440 0 0 {name=l305 sig_type=std_logic lab=VCTRL}
C {sky130_fd_pr/pfet_01v8.sym} 4200 440 0 0 {name=MRP3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 440 2 0 {name=l306 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 560 0 0 {name=MRL3 W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 560 2 0 {name=l307 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 500 2 0 {name=l308 sig_type=std_logic lab=RPF}
C {lab_pin.sym} 4220 390 2 0 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4220 610 2 0 {name=l310 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5050 -300 0 0 {name=MDA W=1 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5070 -300 2 0 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5000 -300 0 0 {name=l213 sig_type=std_logic lab=QG1}
C {lab_pin.sym} 5070 -350 2 0 {name=l214 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5050 -180 0 0 {name=MDC W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5070 -180 2 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5000 -180 0 0 {name=l216 sig_type=std_logic lab=QNF}
C {lab_pin.sym} 5070 -130 2 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -300 0 0 {name=MDB W=1 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -300 2 0 {name=l218 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5250 -300 0 0 {name=l219 sig_type=std_logic lab=RPF}
C {lab_pin.sym} 5320 -350 2 0 {name=l220 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5300 -180 0 0 {name=MDD W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5320 -180 2 0 {name=l221 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5250 -180 0 0 {name=l222 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 5320 -130 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5070 -240 0 0 {name=l224 sig_type=std_logic lab=XD}
C {sky130_fd_pr/pfet_01v8.sym} 5550 -300 0 0 {name=MQI W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5570 -300 2 0 {name=l225 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5570 -350 2 0 {name=l226 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 5550 -180 0 0 {name=MQJ W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5570 -180 2 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5570 -130 2 0 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5650 -240 2 0 {name=l229 sig_type=std_logic lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -180 0 0 {name=MQS W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -180 2 0 {name=l230 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5820 -230 2 0 {name=l231 sig_type=std_logic lab=TRIM}
C {lab_pin.sym} 5820 -120 2 0 {name=l232 sig_type=std_logic lab=QS}
C {sky130_fd_pr/nfet_01v8.sym} 5800 -60 0 0 {name=MQK W=1 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5820 -60 2 0 {name=l233 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5750 -60 0 0 {name=l234 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 5820 -10 2 0 {name=l235 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6150 -300 0 0 {name=MUA W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6170 -300 2 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6100 -300 0 0 {name=l237 sig_type=std_logic lab=QG1}
C {lab_pin.sym} 6170 -350 2 0 {name=l238 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6150 -180 0 0 {name=MUC W=1 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6170 -180 2 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6100 -180 0 0 {name=l240 sig_type=std_logic lab=QNF}
C {lab_pin.sym} 6170 -130 2 0 {name=l241 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 6400 -300 0 0 {name=MUB W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -300 2 0 {name=l242 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6350 -300 0 0 {name=l243 sig_type=std_logic lab=RPF}
C {lab_pin.sym} 6420 -350 2 0 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6400 -180 0 0 {name=MUD W=1 L=2 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6420 -180 2 0 {name=l245 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6350 -180 0 0 {name=l246 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 6420 -130 2 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6170 -240 0 0 {name=l248 sig_type=std_logic lab=XU}
C {sky130_fd_pr/pfet_01v8.sym} 6650 -300 0 0 {name=MRI W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6670 -300 2 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6670 -350 2 0 {name=l250 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 6650 -180 0 0 {name=MRJ W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6670 -180 2 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6670 -130 2 0 {name=l252 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6750 -240 2 0 {name=l253 sig_type=std_logic lab=RD}
C {sky130_fd_pr/pfet_01v8.sym} 6900 -300 0 0 {name=MRK W=1 L=8 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 -300 2 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6850 -300 0 0 {name=l255 sig_type=std_logic lab=BP}
C {lab_pin.sym} 6920 -350 2 0 {name=l256 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6920 -240 2 0 {name=l257 sig_type=std_logic lab=RS}
C {sky130_fd_pr/pfet_01v8.sym} 6900 -180 0 0 {name=MRS W=0.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6920 -180 2 0 {name=l258 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6920 -130 2 0 {name=l259 sig_type=std_logic lab=TRIM}
