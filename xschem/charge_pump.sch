v {xschem version=3.4.7 file_version=1.2 drawn wired sheet; sizes written by achene-loop schematic}
G {}
K {}
V {}
S {}
E {}
T {charge_pump} -300 -760 0 0 0.8 0.8 {}
T {Drawn sheet, placed once by a script that is not kept; achene-loop schematic writes the sizes (W, L, nf, mult) and the figures at tt from design/cp_filter.json.} -300 -700 0 0 0.35 0.35 {}
T {Reference and DOWN source} -200 520 0 0 0.4 0.4 {}
T {UP source, its reference and the switches} 200 -660 0 0 0.4 0.4 {}
T {Cascode bias} 1250 -660 0 0 0.4 0.4 {}
T {Dummy-node buffer} 1850 -660 0 0 0.4 0.4 {}
T {Switch drivers} 3150 -300 0 0 0.4 0.4 {}
T {IBIAS 10 uA into 20 fingers, 0.553 V at tt} -260 240 0 0 0.3 0.3 {annotation=cp_ibias}
T {Icp 6.501 uA at tt, 13 of 20 fingers} 360 430 0 0 0.3 0.3 {annotation=cp_icp}
T {I0 6.5 uA to the multiplier} 1120 220 0 0 0.3 0.3 {annotation=cp_imult}
T {VCN 0.903 V at tt} 980 320 0 0 0.3 0.3 {annotation=cp_vcn}
T {VCP 0.550 V at tt} 1640 -20 0 0 0.3 0.3 {annotation=cp_vcp}
T {PR 0.728 V at tt} 740 -20 0 0 0.3 0.3 {annotation=cp_pr}
T {tails 9.8 and 3.5 uA at tt, supply 43.1 uA with IBIAS} 1850 180 0 0 0.3 0.3 {annotation=cp_tails}
N -20 400 -40 400 {lab=}
N -40 400 -40 470 {lab=}
N 280 400 260 400 {lab=}
N 260 400 260 470 {lab=}
N 680 400 660 400 {lab=}
N 660 400 660 470 {lab=}
N 980 400 960 400 {lab=}
N 960 400 960 470 {lab=}
N 1280 400 1260 400 {lab=}
N 1260 400 1260 470 {lab=}
N 1580 400 1560 400 {lab=}
N 1560 400 1560 470 {lab=}
N -140 470 1560 470 {lab=}
N -20 280 -40 280 {lab=}
N -40 280 -40 340 {lab=}
N 20 370 20 325 {lab=}
N 20 325 20 310 {lab=}
N 280 280 260 280 {lab=}
N 260 280 260 340 {lab=}
N 320 370 320 325 {lab=}
N 320 325 320 310 {lab=}
N 680 280 660 280 {lab=}
N 660 280 660 340 {lab=}
N 720 370 720 325 {lab=}
N 720 325 720 310 {lab=}
N 980 280 960 280 {lab=}
N 960 280 960 340 {lab=}
N 1020 370 1020 325 {lab=}
N 1020 325 1020 310 {lab=}
N -40 340 960 340 {lab=}
N 20 250 20 200 {lab=}
N 20 200 -140 200 {lab=}
N -140 200 -140 470 {lab=}
N -220 200 -140 200 {lab=}
N 1020 250 1020 200 {lab=}
N 1020 200 1100 200 {lab=}
N 280 -400 260 -400 {lab=}
N 260 -400 260 -470 {lab=}
N 680 -400 660 -400 {lab=}
N 660 -400 660 -470 {lab=}
N 280 -280 260 -280 {lab=}
N 260 -280 260 -330 {lab=}
N 320 -370 320 -345 {lab=}
N 320 -345 320 -310 {lab=}
N 680 -280 660 -280 {lab=}
N 660 -280 660 -330 {lab=}
N 720 -370 720 -345 {lab=}
N 720 -345 720 -310 {lab=}
N 260 -330 660 -330 {lab=}
N 720 -250 720 -200 {lab=}
N 720 -200 720 0 {lab=}
N 720 0 720 250 {lab=}
N 720 -200 780 -200 {lab=}
N 780 -200 780 -470 {lab=}
N 320 -250 320 -220 {lab=}
N 320 -220 320 -190 {lab=}
N 320 -220 470 -220 {lab=}
N 470 -220 470 -190 {lab=}
N 320 -130 320 -100 {lab=}
N 320 -100 320 -70 {lab=}
N 180 -100 320 -100 {lab=}
N 470 -130 470 -100 {lab=}
N 470 -100 470 -70 {lab=}
N 320 -10 320 20 {lab=}
N 320 20 320 250 {lab=}
N 470 -10 470 20 {lab=}
N 470 20 320 20 {lab=}
N 720 250 720 250 {lab=}
N 1320 -370 1320 -340 {lab=}
N 1320 -340 1320 370 {lab=}
N 1280 -400 1260 -400 {lab=}
N 1260 -400 1260 -340 {lab=}
N 1260 -340 1320 -340 {lab=}
N 1430 -400 1410 -400 {lab=}
N 1410 -400 1410 -340 {lab=}
N 1410 -340 1320 -340 {lab=}
N 1470 -370 1470 -200 {lab=}
N 1470 -200 1470 -140 {lab=}
N 1470 -140 1470 -110 {lab=}
N 1430 -80 1410 -80 {lab=}
N 1410 -80 1410 -140 {lab=}
N 1410 -140 1470 -140 {lab=}
N 1430 40 1410 40 {lab=}
N 1410 40 1410 -80 {lab=}
N 1470 -50 1470 10 {lab=}
N 1620 370 1620 0 {lab=}
N 1620 0 1620 -100 {lab=}
N 1620 -100 1620 -130 {lab=}
N 1580 -160 1560 -160 {lab=}
N 1560 -160 1560 -100 {lab=}
N 1560 -100 1620 -100 {lab=}
N 1580 -280 1560 -280 {lab=}
N 1560 -280 1560 -160 {lab=}
N 1620 -190 1620 -250 {lab=}
N 1980 -400 1960 -400 {lab=}
N 1960 -400 1960 -470 {lab=}
N 2680 -400 2660 -400 {lab=}
N 2660 -400 2660 -470 {lab=}
N 260 -470 2660 -470 {lab=}
N 1920 -280 1920 -320 {lab=}
N 1920 -320 2160 -320 {lab=}
N 2160 -320 2160 -280 {lab=}
N 2020 -370 2020 -320 {lab=}
N 1920 -220 1920 -185 {lab=}
N 1920 -185 1920 -150 {lab=}
N 1880 -120 1860 -120 {lab=}
N 1860 -120 1860 -185 {lab=}
N 1860 -185 1920 -185 {lab=}
N 2120 -120 2100 -120 {lab=}
N 2100 -120 2100 -185 {lab=}
N 2100 -185 1920 -185 {lab=}
N 2160 -220 2160 -150 {lab=}
N 2320 -20 2320 20 {lab=}
N 2320 20 2560 20 {lab=}
N 2560 20 2560 -20 {lab=}
N 2420 70 2420 20 {lab=}
N 2320 -80 2320 -125 {lab=}
N 2320 -125 2320 -170 {lab=}
N 2280 -200 2260 -200 {lab=}
N 2260 -200 2260 -125 {lab=}
N 2260 -125 2320 -125 {lab=}
N 2520 -200 2500 -200 {lab=}
N 2500 -200 2500 -125 {lab=}
N 2500 -125 2320 -125 {lab=}
N 2560 -80 2560 -170 {lab=}
N 2720 -370 2720 40 {lab=}
N 2720 40 2720 70 {lab=}
N 2680 100 2660 100 {lab=}
N 2660 100 2660 40 {lab=}
N 2660 40 2720 40 {lab=}
N 2380 100 2360 100 {lab=}
N 2360 100 2360 160 {lab=}
N 2360 160 2660 160 {lab=}
N 2660 160 2660 100 {lab=}
N 2880 -200 2860 -200 {lab=}
N 2860 -200 2860 -50 {lab=}
N 2860 -50 2860 100 {lab=}
N 2860 100 2880 100 {lab=}
N 3180 -160 3160 -160 {lab=}
N 3160 -160 3160 -100 {lab=}
N 3160 -100 3160 -40 {lab=}
N 3160 -40 3180 -40 {lab=}
N 3220 -130 3220 -100 {lab=}
N 3220 -100 3220 -70 {lab=}
N 3080 -100 3160 -100 {lab=}
N 3430 -160 3410 -160 {lab=}
N 3410 -160 3410 -100 {lab=}
N 3410 -100 3410 -40 {lab=}
N 3410 -40 3430 -40 {lab=}
N 3470 -130 3470 -100 {lab=}
N 3470 -100 3470 -70 {lab=}
N 3780 -160 3760 -160 {lab=}
N 3760 -160 3760 -100 {lab=}
N 3760 -100 3760 -40 {lab=}
N 3760 -40 3780 -40 {lab=}
N 3820 -130 3820 -100 {lab=}
N 3820 -100 3820 -70 {lab=}
N 3680 -100 3760 -100 {lab=}
N 4030 -160 4010 -160 {lab=}
N 4010 -160 4010 -100 {lab=}
N 4010 -100 4010 -40 {lab=}
N 4010 -40 4030 -40 {lab=}
N 4070 -130 4070 -100 {lab=}
N 4070 -100 4070 -70 {lab=}
C {iopin.sym} -300 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -560 0 0 {name=p2 lab=VSS}
C {iopin.sym} -220 200 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} 1100 200 0 0 {name=p4 lab=IMULT}
C {iopin.sym} 180 -100 0 0 {name=p5 lab=VCTRL}
C {iopin.sym} 3080 -100 0 0 {name=p6 lab=UP}
C {iopin.sym} 3680 -100 0 0 {name=p7 lab=DN}
C {lab_pin.sym} -300 -600 2 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -560 2 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 430 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 2 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 430 2 0 {name=l5 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 430 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 400 2 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 430 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 430 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 400 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 430 2 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 400 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1560 470 2 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 280 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 280 2 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 280 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 280 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 340 2 0 {name=l20 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 20 325 0 0 {name=l21 sig_type=std_logic lab=NR}
C {lab_pin.sym} 320 325 0 0 {name=l22 sig_type=std_logic lab=NDS}
C {lab_pin.sym} 720 325 0 0 {name=l23 sig_type=std_logic lab=NPS}
C {lab_pin.sym} 1020 325 0 0 {name=l24 sig_type=std_logic lab=NMS}
C {lab_pin.sym} 320 -430 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -400 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -430 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -400 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -280 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -280 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -330 0 0 {name=l31 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 320 -345 2 0 {name=l32 sig_type=std_logic lab=PUS}
C {lab_pin.sym} 720 -345 2 0 {name=l33 sig_type=std_logic lab=PRS}
C {lab_pin.sym} 720 0 2 0 {name=l34 sig_type=std_logic lab=PR}
C {lab_pin.sym} 320 -160 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -160 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -40 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -40 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -160 0 0 {name=l39 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 430 -160 0 0 {name=l40 sig_type=std_logic lab=UPT}
C {lab_pin.sym} 280 -40 0 0 {name=l41 sig_type=std_logic lab=DNT}
C {lab_pin.sym} 430 -40 0 0 {name=l42 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 470 -220 2 0 {name=l43 sig_type=std_logic lab=PUD}
C {lab_pin.sym} 470 -100 2 0 {name=l44 sig_type=std_logic lab=VDM}
C {lab_pin.sym} 470 20 2 0 {name=l45 sig_type=std_logic lab=NDD}
C {lab_pin.sym} 1320 -430 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -400 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -430 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -400 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 0 2 0 {name=l50 sig_type=std_logic lab=BPX}
C {lab_pin.sym} 1470 -80 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 40 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 70 2 0 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -200 2 0 {name=l54 sig_type=std_logic lab=VCN}
C {lab_pin.sym} 1470 -50 2 0 {name=l55 sig_type=std_logic lab=XN}
C {lab_pin.sym} 1620 -160 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -280 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -310 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 2 0 {name=l59 sig_type=std_logic lab=VCP}
C {lab_pin.sym} 1620 -190 2 0 {name=l60 sig_type=std_logic lab=XP}
C {lab_pin.sym} 2020 -430 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -400 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -430 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2720 -400 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2660 -470 2 0 {name=l65 sig_type=std_logic lab=PR}
C {lab_pin.sym} 1920 -250 2 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2160 -250 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 -320 0 0 {name=l68 sig_type=std_logic lab=BPT}
C {lab_pin.sym} 1880 -250 0 0 {name=l69 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 2120 -250 0 0 {name=l70 sig_type=std_logic lab=VDM}
C {lab_pin.sym} 1920 -120 2 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -90 2 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -120 2 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2160 -90 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 -185 0 0 {name=l75 sig_type=std_logic lab=BPL}
C {lab_pin.sym} 2160 -150 2 0 {name=l76 sig_type=std_logic lab=VDM}
C {lab_pin.sym} 2420 100 2 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 -50 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2560 -50 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 130 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 20 0 0 {name=l81 sig_type=std_logic lab=BNT}
C {lab_pin.sym} 2280 -50 0 0 {name=l82 sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 2520 -50 0 0 {name=l83 sig_type=std_logic lab=VDM}
C {lab_pin.sym} 2320 -200 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -230 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -200 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2560 -230 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 -125 0 0 {name=l88 sig_type=std_logic lab=BNL}
C {lab_pin.sym} 2560 -80 2 0 {name=l89 sig_type=std_logic lab=VDM}
C {lab_pin.sym} 2720 100 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 130 2 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 40 2 0 {name=l92 sig_type=std_logic lab=BNG}
C {lab_pin.sym} 2920 70 2 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 130 2 0 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 100 2 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 -170 2 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -230 2 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 -200 2 0 {name=l98 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2860 -50 0 0 {name=l99 sig_type=std_logic lab=VDM}
C {lab_pin.sym} 3220 -190 2 0 {name=l100 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -160 2 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 -10 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -40 2 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 -100 2 0 {name=l104 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 3470 -190 2 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3470 -160 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3470 -10 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 -40 2 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 -100 2 0 {name=l109 sig_type=std_logic lab=UPT}
C {lab_pin.sym} 3410 -100 0 0 {name=l110 sig_type=std_logic lab=UPB}
C {lab_pin.sym} 3820 -190 2 0 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -160 2 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3820 -10 2 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -40 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3820 -100 2 0 {name=l115 sig_type=std_logic lab=DNB}
C {lab_pin.sym} 4070 -190 2 0 {name=l116 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4070 -160 2 0 {name=l117 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4070 -10 2 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4070 -40 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4070 -100 2 0 {name=l120 sig_type=std_logic lab=DNT}
C {lab_pin.sym} 4010 -100 0 0 {name=l121 sig_type=std_logic lab=DNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNR W=240 L=8 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MND W=156 L=8 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=MNP W=156 L=8 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNM W=156 L=8 nf=26 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 400 0 0 {name=MNX W=36 L=8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNB W=36 L=8 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=MNRC W=10 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=MNDC W=6.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=MNPC W=6.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=MNMC W=6.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MPU W=256 L=8 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MPR W=256 L=8 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 0 {name=MPUC W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=MPRC W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=MSU W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 450 -160 0 0 {name=MSUD W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -40 0 0 {name=MSD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 450 -40 0 0 {name=MSDD W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MPX W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -400 0 0 {name=MPB W=3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -80 0 0 {name=MNBT W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1450 40 0 0 {name=MNBB W=0.6 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=MPBT W=3.7 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=MPBB W=1.3 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MBPT W=30 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=MBPD W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -250 0 0 {name=MBP1 W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -250 0 0 {name=MBP2 W=20 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -120 0 0 {name=MBN3 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2140 -120 0 0 {name=MBN4 W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MBNT W=30 L=1 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -50 0 0 {name=MBN1 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2540 -50 0 0 {name=MBN2 W=20 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=MBP3 W=10 L=0.25 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2540 -200 0 0 {name=MBP4 W=10 L=0.25 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MBND W=6 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2900 100 0 0 {name=MCN W=10 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -200 0 0 {name=MCP W=10 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 -160 0 0 {name=MIU1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -40 0 0 {name=MIU1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3450 -160 0 0 {name=MIU2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3450 -40 0 0 {name=MIU2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -160 0 0 {name=MID1P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -40 0 0 {name=MID1N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4050 -160 0 0 {name=MID2P W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4050 -40 0 0 {name=MID2N W=0.5 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
