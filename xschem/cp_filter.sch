v {xschem version=3.4.7 file_version=1.2 drawn wired sheet; sizes written by achene-loop schematic}
G {}
K {}
V {}
S {}
E {}
T {cp_filter} -500 -300 0 0 0.8 0.8 {}
T {Drawn sheet, placed once by a script that is not kept; achene-loop schematic writes the sizes of R1 and C3 and the figures from design/cp_filter.json.} -500 -240 0 0 0.35 0.35 {}
T {R 15.942 kOhm at tt, 1.41 x 10.76 um} 1650 800 0 0 0.3 0.3 {annotation=cpf_r}
T {C3 6 units of 26.99 x 26.99 um} 1900 820 0 0 0.3 0.3 {annotation=cpf_c3}
T {IREF: the charge pump sinks I0 from the multiplier; TRIM: the servo drives the trim pfet} -500 640 0 0 0.3 0.3 {}
N -140 -120 -280 -120 {lab=}
N -280 -120 -280 260 {lab=}
N -140 -80 -260 -80 {lab=}
N -260 -80 -260 300 {lab=}
N -140 -40 -240 -40 {lab=}
N -240 -40 -240 340 {lab=}
N -140 0 -220 0 {lab=}
N -220 0 -220 380 {lab=}
N -140 40 -200 40 {lab=}
N -200 40 -200 420 {lab=}
N -140 80 -180 80 {lab=}
N -180 80 -180 460 {lab=}
N -140 120 -160 120 {lab=}
N -160 120 -160 540 {lab=}
N 560 -100 440 -100 {lab=}
N 440 -100 440 260 {lab=}
N 560 -60 460 -60 {lab=}
N 460 -60 460 300 {lab=}
N 560 -20 480 -20 {lab=}
N 480 -20 480 340 {lab=}
N 560 20 500 20 {lab=}
N 500 20 500 460 {lab=}
N 560 60 520 60 {lab=}
N 520 60 520 500 {lab=}
N 560 100 540 100 {lab=}
N 540 100 540 580 {lab=}
N 1260 -80 1160 -80 {lab=}
N 1160 -80 1160 260 {lab=}
N 1260 -40 1180 -40 {lab=}
N 1180 -40 1180 300 {lab=}
N 1260 0 1200 0 {lab=}
N 1200 0 1200 540 {lab=}
N 1260 40 1220 40 {lab=}
N 1220 40 1220 580 {lab=}
N 1260 80 1240 80 {lab=}
N 1240 80 1240 500 {lab=}
N 1750 670 1750 460 {lab=}
N 1750 730 1800 730 {lab=}
N 1800 730 1800 500 {lab=}
N 1730 700 1700 700 {lab=}
N 1700 700 1700 300 {lab=}
N 1950 670 1950 460 {lab=}
N 1950 730 1950 780 {lab=}
N 1950 780 2000 780 {lab=}
N 2000 780 2000 300 {lab=}
N -500 260 -280 260 {lab=}
N -280 260 440 260 {lab=}
N 440 260 1160 260 {lab=}
N -500 300 -260 300 {lab=}
N -260 300 460 300 {lab=}
N 460 300 1180 300 {lab=}
N 1180 300 1700 300 {lab=}
N 1700 300 2000 300 {lab=}
N -500 340 -240 340 {lab=}
N -240 340 480 340 {lab=}
N -500 380 -220 380 {lab=}
N -500 420 -200 420 {lab=}
N -500 460 -180 460 {lab=}
N -180 460 500 460 {lab=}
N 500 460 1750 460 {lab=}
N 1750 460 1950 460 {lab=}
N -500 500 520 500 {lab=}
N 520 500 1240 500 {lab=}
N 1240 500 1800 500 {lab=}
N -160 540 1200 540 {lab=}
N 540 580 1220 580 {lab=}
C {charge_pump.sym} 0 0 0 0 {name=xcp}
C {dc_servo.sym} 700 0 0 0 {name=xds}
C {cap_multiplier.sym} 1400 0 0 0 {name=xcm}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 1750 700 0 0 {name=R1 L=10.76 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 700 0 0 {name=C3 model=cap_mim_m3_1 W=26.99 L=26.99 MF=6 spiceprefix=X}
C {iopin.sym} -500 260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -500 300 0 0 {name=p2 lab=VSS}
C {iopin.sym} -500 340 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -500 380 0 0 {name=p4 lab=UP}
C {iopin.sym} -500 420 0 0 {name=p5 lab=DN}
C {iopin.sym} -500 460 0 0 {name=p6 lab=VCTRL}
C {iopin.sym} -500 500 0 0 {name=p7 lab=VMULT}
C {lab_pin.sym} 1160 260 2 0 {name=l_VDD sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 300 2 0 {name=l_VSS sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 340 2 0 {name=l_IBIAS sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -220 380 2 0 {name=l_UP sig_type=std_logic lab=UP}
C {lab_pin.sym} -200 420 2 0 {name=l_DN sig_type=std_logic lab=DN}
C {lab_pin.sym} 1950 460 2 0 {name=l_VCTRL sig_type=std_logic lab=VCTRL}
C {lab_pin.sym} 1800 500 2 0 {name=l_VMULT sig_type=std_logic lab=VMULT}
C {lab_pin.sym} 1200 540 2 0 {name=l_IREF sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1220 580 2 0 {name=l_TRIM sig_type=std_logic lab=TRIM}
