v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_line.sch   32-unit NAND coarse delay line} 40 -1000 0 0 0.4 0.4 {}
T {C[i] high for i below the code. The edge runs forward through the enabled units and turns at the first low C[i].} 40 -960 0 0 0.25 0.25 {}
C {devices/ipin.sym} 80 -880 0 0 {name=p2 lab=C[31:0]}
C {devices/iopin.sym} 80 -840 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 80 -800 0 1 {name=p5 lab=VSS}
T {units 0 to 7} 360 -760 0 0 0.3 0.3 {}
C {coarse_unit.sym} 400 -600 0 0 {name=xu0}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l1 sig_type=std_logic lab=C[0]}
C {devices/lab_pin.sym} 480 -560 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 480 -540 480 -500 {lab=VSS}
N 480 -640 520 -640 {lab=fwd1}
N 520 -640 640 -640 {lab=fwd1}
C {devices/capa.sym} 520 -670 2 0 {name=C_fwd1 m=1 value=1.5f}
C {devices/lab_wire.sym} 600 -640 0 0 {name=l3 sig_type=std_logic lab=fwd1}
N 480 -600 540 -600 {lab=ret1}
N 540 -600 540 -560 {lab=ret1}
N 540 -560 590 -560 {lab=ret1}
N 590 -560 640 -560 {lab=ret1}
C {devices/capa.sym} 590 -530 0 0 {name=C_ret1 m=1 value=1.5f}
C {devices/lab_wire.sym} 530 -600 0 0 {name=l4 sig_type=std_logic lab=ret1}
C {coarse_unit.sym} 720 -600 0 0 {name=xu1}
C {devices/lab_pin.sym} 640 -600 0 0 {name=l5 sig_type=std_logic lab=C[1]}
C {devices/lab_pin.sym} 800 -560 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 800 -540 800 -500 {lab=VSS}
N 800 -640 840 -640 {lab=fwd2}
N 840 -640 960 -640 {lab=fwd2}
C {devices/capa.sym} 840 -670 2 0 {name=C_fwd2 m=1 value=1.5f}
C {devices/lab_wire.sym} 920 -640 0 0 {name=l7 sig_type=std_logic lab=fwd2}
N 800 -600 860 -600 {lab=ret2}
N 860 -600 860 -560 {lab=ret2}
N 860 -560 910 -560 {lab=ret2}
N 910 -560 960 -560 {lab=ret2}
C {devices/capa.sym} 910 -530 0 0 {name=C_ret2 m=1 value=1.5f}
C {devices/lab_wire.sym} 850 -600 0 0 {name=l8 sig_type=std_logic lab=ret2}
C {coarse_unit.sym} 1040 -600 0 0 {name=xu2}
C {devices/lab_pin.sym} 960 -600 0 0 {name=l9 sig_type=std_logic lab=C[2]}
C {devices/lab_pin.sym} 1120 -560 0 1 {name=l10 sig_type=std_logic lab=VDD}
N 1120 -540 1120 -500 {lab=VSS}
N 1120 -640 1160 -640 {lab=fwd3}
N 1160 -640 1280 -640 {lab=fwd3}
C {devices/capa.sym} 1160 -670 2 0 {name=C_fwd3 m=1 value=1.5f}
C {devices/lab_wire.sym} 1240 -640 0 0 {name=l11 sig_type=std_logic lab=fwd3}
N 1120 -600 1180 -600 {lab=ret3}
N 1180 -600 1180 -560 {lab=ret3}
N 1180 -560 1230 -560 {lab=ret3}
N 1230 -560 1280 -560 {lab=ret3}
C {devices/capa.sym} 1230 -530 0 0 {name=C_ret3 m=1 value=1.5f}
C {devices/lab_wire.sym} 1170 -600 0 0 {name=l12 sig_type=std_logic lab=ret3}
C {coarse_unit.sym} 1360 -600 0 0 {name=xu3}
C {devices/lab_pin.sym} 1280 -600 0 0 {name=l13 sig_type=std_logic lab=C[3]}
C {devices/lab_pin.sym} 1440 -560 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1440 -540 1440 -500 {lab=VSS}
N 1440 -640 1480 -640 {lab=fwd4}
N 1480 -640 1600 -640 {lab=fwd4}
C {devices/capa.sym} 1480 -670 2 0 {name=C_fwd4 m=1 value=1.5f}
C {devices/lab_wire.sym} 1560 -640 0 0 {name=l15 sig_type=std_logic lab=fwd4}
N 1440 -600 1500 -600 {lab=ret4}
N 1500 -600 1500 -560 {lab=ret4}
N 1500 -560 1550 -560 {lab=ret4}
N 1550 -560 1600 -560 {lab=ret4}
C {devices/capa.sym} 1550 -530 0 0 {name=C_ret4 m=1 value=1.5f}
C {devices/lab_wire.sym} 1490 -600 0 0 {name=l16 sig_type=std_logic lab=ret4}
C {coarse_unit.sym} 1680 -600 0 0 {name=xu4}
C {devices/lab_pin.sym} 1600 -600 0 0 {name=l17 sig_type=std_logic lab=C[4]}
C {devices/lab_pin.sym} 1760 -560 0 1 {name=l18 sig_type=std_logic lab=VDD}
N 1760 -540 1760 -500 {lab=VSS}
N 1760 -640 1800 -640 {lab=fwd5}
N 1800 -640 1920 -640 {lab=fwd5}
C {devices/capa.sym} 1800 -670 2 0 {name=C_fwd5 m=1 value=1.5f}
C {devices/lab_wire.sym} 1880 -640 0 0 {name=l19 sig_type=std_logic lab=fwd5}
N 1760 -600 1820 -600 {lab=ret5}
N 1820 -600 1820 -560 {lab=ret5}
N 1820 -560 1870 -560 {lab=ret5}
N 1870 -560 1920 -560 {lab=ret5}
C {devices/capa.sym} 1870 -530 0 0 {name=C_ret5 m=1 value=1.5f}
C {devices/lab_wire.sym} 1810 -600 0 0 {name=l20 sig_type=std_logic lab=ret5}
C {coarse_unit.sym} 2000 -600 0 0 {name=xu5}
C {devices/lab_pin.sym} 1920 -600 0 0 {name=l21 sig_type=std_logic lab=C[5]}
C {devices/lab_pin.sym} 2080 -560 0 1 {name=l22 sig_type=std_logic lab=VDD}
N 2080 -540 2080 -500 {lab=VSS}
N 2080 -640 2120 -640 {lab=fwd6}
N 2120 -640 2240 -640 {lab=fwd6}
C {devices/capa.sym} 2120 -670 2 0 {name=C_fwd6 m=1 value=1.5f}
C {devices/lab_wire.sym} 2200 -640 0 0 {name=l23 sig_type=std_logic lab=fwd6}
N 2080 -600 2140 -600 {lab=ret6}
N 2140 -600 2140 -560 {lab=ret6}
N 2140 -560 2190 -560 {lab=ret6}
N 2190 -560 2240 -560 {lab=ret6}
C {devices/capa.sym} 2190 -530 0 0 {name=C_ret6 m=1 value=1.5f}
C {devices/lab_wire.sym} 2130 -600 0 0 {name=l24 sig_type=std_logic lab=ret6}
C {coarse_unit.sym} 2320 -600 0 0 {name=xu6}
C {devices/lab_pin.sym} 2240 -600 0 0 {name=l25 sig_type=std_logic lab=C[6]}
C {devices/lab_pin.sym} 2400 -560 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 2400 -540 2400 -500 {lab=VSS}
N 2400 -640 2440 -640 {lab=fwd7}
N 2440 -640 2560 -640 {lab=fwd7}
C {devices/capa.sym} 2440 -670 2 0 {name=C_fwd7 m=1 value=1.5f}
C {devices/lab_wire.sym} 2520 -640 0 0 {name=l27 sig_type=std_logic lab=fwd7}
N 2400 -600 2460 -600 {lab=ret7}
N 2460 -600 2460 -560 {lab=ret7}
N 2460 -560 2510 -560 {lab=ret7}
N 2510 -560 2560 -560 {lab=ret7}
C {devices/capa.sym} 2510 -530 0 0 {name=C_ret7 m=1 value=1.5f}
C {devices/lab_wire.sym} 2450 -600 0 0 {name=l28 sig_type=std_logic lab=ret7}
C {coarse_unit.sym} 2640 -600 0 0 {name=xu7}
C {devices/lab_pin.sym} 2560 -600 0 0 {name=l29 sig_type=std_logic lab=C[7]}
C {devices/lab_pin.sym} 2720 -560 0 1 {name=l30 sig_type=std_logic lab=VDD}
N 2720 -540 2720 -500 {lab=VSS}
N 480 -500 590 -500 {lab=VSS}
N 590 -500 800 -500 {lab=VSS}
N 800 -500 910 -500 {lab=VSS}
N 910 -500 1120 -500 {lab=VSS}
N 1120 -500 1230 -500 {lab=VSS}
N 1230 -500 1440 -500 {lab=VSS}
N 1440 -500 1550 -500 {lab=VSS}
N 1550 -500 1760 -500 {lab=VSS}
N 1760 -500 1870 -500 {lab=VSS}
N 1870 -500 2080 -500 {lab=VSS}
N 2080 -500 2190 -500 {lab=VSS}
N 2190 -500 2400 -500 {lab=VSS}
N 2400 -500 2510 -500 {lab=VSS}
N 2510 -500 2720 -500 {lab=VSS}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l31 sig_type=std_logic lab=VSS}
N 520 -700 840 -700 {lab=VSS}
N 840 -700 1160 -700 {lab=VSS}
N 1160 -700 1480 -700 {lab=VSS}
N 1480 -700 1800 -700 {lab=VSS}
N 1800 -700 2120 -700 {lab=VSS}
N 2120 -700 2440 -700 {lab=VSS}
N 2440 -700 2760 -700 {lab=VSS}
C {devices/lab_pin.sym} 520 -700 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {units 8 to 15} 360 -420 0 0 0.3 0.3 {}
C {coarse_unit.sym} 400 -260 0 0 {name=xu8}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l33 sig_type=std_logic lab=C[8]}
C {devices/lab_pin.sym} 480 -220 0 1 {name=l34 sig_type=std_logic lab=VDD}
N 480 -200 480 -160 {lab=VSS}
N 480 -300 520 -300 {lab=fwd9}
N 520 -300 640 -300 {lab=fwd9}
C {devices/capa.sym} 520 -330 2 0 {name=C_fwd9 m=1 value=1.5f}
C {devices/lab_wire.sym} 600 -300 0 0 {name=l35 sig_type=std_logic lab=fwd9}
N 480 -260 540 -260 {lab=ret9}
N 540 -260 540 -220 {lab=ret9}
N 540 -220 590 -220 {lab=ret9}
N 590 -220 640 -220 {lab=ret9}
C {devices/capa.sym} 590 -190 0 0 {name=C_ret9 m=1 value=1.5f}
C {devices/lab_wire.sym} 530 -260 0 0 {name=l36 sig_type=std_logic lab=ret9}
C {coarse_unit.sym} 720 -260 0 0 {name=xu9}
C {devices/lab_pin.sym} 640 -260 0 0 {name=l37 sig_type=std_logic lab=C[9]}
C {devices/lab_pin.sym} 800 -220 0 1 {name=l38 sig_type=std_logic lab=VDD}
N 800 -200 800 -160 {lab=VSS}
N 800 -300 840 -300 {lab=fwd10}
N 840 -300 960 -300 {lab=fwd10}
C {devices/capa.sym} 840 -330 2 0 {name=C_fwd10 m=1 value=1.5f}
C {devices/lab_wire.sym} 920 -300 0 0 {name=l39 sig_type=std_logic lab=fwd10}
N 800 -260 860 -260 {lab=ret10}
N 860 -260 860 -220 {lab=ret10}
N 860 -220 910 -220 {lab=ret10}
N 910 -220 960 -220 {lab=ret10}
C {devices/capa.sym} 910 -190 0 0 {name=C_ret10 m=1 value=1.5f}
C {devices/lab_wire.sym} 850 -260 0 0 {name=l40 sig_type=std_logic lab=ret10}
C {coarse_unit.sym} 1040 -260 0 0 {name=xu10}
C {devices/lab_pin.sym} 960 -260 0 0 {name=l41 sig_type=std_logic lab=C[10]}
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 1120 -200 1120 -160 {lab=VSS}
N 1120 -300 1160 -300 {lab=fwd11}
N 1160 -300 1280 -300 {lab=fwd11}
C {devices/capa.sym} 1160 -330 2 0 {name=C_fwd11 m=1 value=1.5f}
C {devices/lab_wire.sym} 1240 -300 0 0 {name=l43 sig_type=std_logic lab=fwd11}
N 1120 -260 1180 -260 {lab=ret11}
N 1180 -260 1180 -220 {lab=ret11}
N 1180 -220 1230 -220 {lab=ret11}
N 1230 -220 1280 -220 {lab=ret11}
C {devices/capa.sym} 1230 -190 0 0 {name=C_ret11 m=1 value=1.5f}
C {devices/lab_wire.sym} 1170 -260 0 0 {name=l44 sig_type=std_logic lab=ret11}
C {coarse_unit.sym} 1360 -260 0 0 {name=xu11}
C {devices/lab_pin.sym} 1280 -260 0 0 {name=l45 sig_type=std_logic lab=C[11]}
C {devices/lab_pin.sym} 1440 -220 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 1440 -200 1440 -160 {lab=VSS}
N 1440 -300 1480 -300 {lab=fwd12}
N 1480 -300 1600 -300 {lab=fwd12}
C {devices/capa.sym} 1480 -330 2 0 {name=C_fwd12 m=1 value=1.5f}
C {devices/lab_wire.sym} 1560 -300 0 0 {name=l47 sig_type=std_logic lab=fwd12}
N 1440 -260 1500 -260 {lab=ret12}
N 1500 -260 1500 -220 {lab=ret12}
N 1500 -220 1550 -220 {lab=ret12}
N 1550 -220 1600 -220 {lab=ret12}
C {devices/capa.sym} 1550 -190 0 0 {name=C_ret12 m=1 value=1.5f}
C {devices/lab_wire.sym} 1490 -260 0 0 {name=l48 sig_type=std_logic lab=ret12}
C {coarse_unit.sym} 1680 -260 0 0 {name=xu12}
C {devices/lab_pin.sym} 1600 -260 0 0 {name=l49 sig_type=std_logic lab=C[12]}
C {devices/lab_pin.sym} 1760 -220 0 1 {name=l50 sig_type=std_logic lab=VDD}
N 1760 -200 1760 -160 {lab=VSS}
N 1760 -300 1800 -300 {lab=fwd13}
N 1800 -300 1920 -300 {lab=fwd13}
C {devices/capa.sym} 1800 -330 2 0 {name=C_fwd13 m=1 value=1.5f}
C {devices/lab_wire.sym} 1880 -300 0 0 {name=l51 sig_type=std_logic lab=fwd13}
N 1760 -260 1820 -260 {lab=ret13}
N 1820 -260 1820 -220 {lab=ret13}
N 1820 -220 1870 -220 {lab=ret13}
N 1870 -220 1920 -220 {lab=ret13}
C {devices/capa.sym} 1870 -190 0 0 {name=C_ret13 m=1 value=1.5f}
C {devices/lab_wire.sym} 1810 -260 0 0 {name=l52 sig_type=std_logic lab=ret13}
C {coarse_unit.sym} 2000 -260 0 0 {name=xu13}
C {devices/lab_pin.sym} 1920 -260 0 0 {name=l53 sig_type=std_logic lab=C[13]}
C {devices/lab_pin.sym} 2080 -220 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 2080 -200 2080 -160 {lab=VSS}
N 2080 -300 2120 -300 {lab=fwd14}
N 2120 -300 2240 -300 {lab=fwd14}
C {devices/capa.sym} 2120 -330 2 0 {name=C_fwd14 m=1 value=1.5f}
C {devices/lab_wire.sym} 2200 -300 0 0 {name=l55 sig_type=std_logic lab=fwd14}
N 2080 -260 2140 -260 {lab=ret14}
N 2140 -260 2140 -220 {lab=ret14}
N 2140 -220 2190 -220 {lab=ret14}
N 2190 -220 2240 -220 {lab=ret14}
C {devices/capa.sym} 2190 -190 0 0 {name=C_ret14 m=1 value=1.5f}
C {devices/lab_wire.sym} 2130 -260 0 0 {name=l56 sig_type=std_logic lab=ret14}
C {coarse_unit.sym} 2320 -260 0 0 {name=xu14}
C {devices/lab_pin.sym} 2240 -260 0 0 {name=l57 sig_type=std_logic lab=C[14]}
C {devices/lab_pin.sym} 2400 -220 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 2400 -200 2400 -160 {lab=VSS}
N 2400 -300 2440 -300 {lab=fwd15}
N 2440 -300 2560 -300 {lab=fwd15}
C {devices/capa.sym} 2440 -330 2 0 {name=C_fwd15 m=1 value=1.5f}
C {devices/lab_wire.sym} 2520 -300 0 0 {name=l59 sig_type=std_logic lab=fwd15}
N 2400 -260 2460 -260 {lab=ret15}
N 2460 -260 2460 -220 {lab=ret15}
N 2460 -220 2510 -220 {lab=ret15}
N 2510 -220 2560 -220 {lab=ret15}
C {devices/capa.sym} 2510 -190 0 0 {name=C_ret15 m=1 value=1.5f}
C {devices/lab_wire.sym} 2450 -260 0 0 {name=l60 sig_type=std_logic lab=ret15}
C {coarse_unit.sym} 2640 -260 0 0 {name=xu15}
C {devices/lab_pin.sym} 2560 -260 0 0 {name=l61 sig_type=std_logic lab=C[15]}
C {devices/lab_pin.sym} 2720 -220 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 2720 -200 2720 -160 {lab=VSS}
N 270 -160 480 -160 {lab=VSS}
N 480 -160 590 -160 {lab=VSS}
N 590 -160 800 -160 {lab=VSS}
N 800 -160 910 -160 {lab=VSS}
N 910 -160 1120 -160 {lab=VSS}
N 1120 -160 1230 -160 {lab=VSS}
N 1230 -160 1440 -160 {lab=VSS}
N 1440 -160 1550 -160 {lab=VSS}
N 1550 -160 1760 -160 {lab=VSS}
N 1760 -160 1870 -160 {lab=VSS}
N 1870 -160 2080 -160 {lab=VSS}
N 2080 -160 2190 -160 {lab=VSS}
N 2190 -160 2400 -160 {lab=VSS}
N 2400 -160 2510 -160 {lab=VSS}
N 2510 -160 2720 -160 {lab=VSS}
C {devices/lab_pin.sym} 270 -160 0 0 {name=l63 sig_type=std_logic lab=VSS}
N 520 -360 840 -360 {lab=VSS}
N 840 -360 1160 -360 {lab=VSS}
N 1160 -360 1480 -360 {lab=VSS}
N 1480 -360 1800 -360 {lab=VSS}
N 1800 -360 2120 -360 {lab=VSS}
N 2120 -360 2440 -360 {lab=VSS}
N 2440 -360 2760 -360 {lab=VSS}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {units 16 to 23} 360 -80 0 0 0.3 0.3 {}
C {coarse_unit.sym} 400 80 0 0 {name=xu16}
C {devices/lab_pin.sym} 320 80 0 0 {name=l65 sig_type=std_logic lab=C[16]}
C {devices/lab_pin.sym} 480 120 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 480 140 480 180 {lab=VSS}
N 480 40 520 40 {lab=fwd17}
N 520 40 640 40 {lab=fwd17}
C {devices/capa.sym} 520 10 2 0 {name=C_fwd17 m=1 value=1.5f}
C {devices/lab_wire.sym} 600 40 0 0 {name=l67 sig_type=std_logic lab=fwd17}
N 480 80 540 80 {lab=ret17}
N 540 80 540 120 {lab=ret17}
N 540 120 590 120 {lab=ret17}
N 590 120 640 120 {lab=ret17}
C {devices/capa.sym} 590 150 0 0 {name=C_ret17 m=1 value=1.5f}
C {devices/lab_wire.sym} 530 80 0 0 {name=l68 sig_type=std_logic lab=ret17}
C {coarse_unit.sym} 720 80 0 0 {name=xu17}
C {devices/lab_pin.sym} 640 80 0 0 {name=l69 sig_type=std_logic lab=C[17]}
C {devices/lab_pin.sym} 800 120 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 800 140 800 180 {lab=VSS}
N 800 40 840 40 {lab=fwd18}
N 840 40 960 40 {lab=fwd18}
C {devices/capa.sym} 840 10 2 0 {name=C_fwd18 m=1 value=1.5f}
C {devices/lab_wire.sym} 920 40 0 0 {name=l71 sig_type=std_logic lab=fwd18}
N 800 80 860 80 {lab=ret18}
N 860 80 860 120 {lab=ret18}
N 860 120 910 120 {lab=ret18}
N 910 120 960 120 {lab=ret18}
C {devices/capa.sym} 910 150 0 0 {name=C_ret18 m=1 value=1.5f}
C {devices/lab_wire.sym} 850 80 0 0 {name=l72 sig_type=std_logic lab=ret18}
C {coarse_unit.sym} 1040 80 0 0 {name=xu18}
C {devices/lab_pin.sym} 960 80 0 0 {name=l73 sig_type=std_logic lab=C[18]}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l74 sig_type=std_logic lab=VDD}
N 1120 140 1120 180 {lab=VSS}
N 1120 40 1160 40 {lab=fwd19}
N 1160 40 1280 40 {lab=fwd19}
C {devices/capa.sym} 1160 10 2 0 {name=C_fwd19 m=1 value=1.5f}
C {devices/lab_wire.sym} 1240 40 0 0 {name=l75 sig_type=std_logic lab=fwd19}
N 1120 80 1180 80 {lab=ret19}
N 1180 80 1180 120 {lab=ret19}
N 1180 120 1230 120 {lab=ret19}
N 1230 120 1280 120 {lab=ret19}
C {devices/capa.sym} 1230 150 0 0 {name=C_ret19 m=1 value=1.5f}
C {devices/lab_wire.sym} 1170 80 0 0 {name=l76 sig_type=std_logic lab=ret19}
C {coarse_unit.sym} 1360 80 0 0 {name=xu19}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l77 sig_type=std_logic lab=C[19]}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 1440 140 1440 180 {lab=VSS}
N 1440 40 1480 40 {lab=fwd20}
N 1480 40 1600 40 {lab=fwd20}
C {devices/capa.sym} 1480 10 2 0 {name=C_fwd20 m=1 value=1.5f}
C {devices/lab_wire.sym} 1560 40 0 0 {name=l79 sig_type=std_logic lab=fwd20}
N 1440 80 1500 80 {lab=ret20}
N 1500 80 1500 120 {lab=ret20}
N 1500 120 1550 120 {lab=ret20}
N 1550 120 1600 120 {lab=ret20}
C {devices/capa.sym} 1550 150 0 0 {name=C_ret20 m=1 value=1.5f}
C {devices/lab_wire.sym} 1490 80 0 0 {name=l80 sig_type=std_logic lab=ret20}
C {coarse_unit.sym} 1680 80 0 0 {name=xu20}
C {devices/lab_pin.sym} 1600 80 0 0 {name=l81 sig_type=std_logic lab=C[20]}
C {devices/lab_pin.sym} 1760 120 0 1 {name=l82 sig_type=std_logic lab=VDD}
N 1760 140 1760 180 {lab=VSS}
N 1760 40 1800 40 {lab=fwd21}
N 1800 40 1920 40 {lab=fwd21}
C {devices/capa.sym} 1800 10 2 0 {name=C_fwd21 m=1 value=1.5f}
C {devices/lab_wire.sym} 1880 40 0 0 {name=l83 sig_type=std_logic lab=fwd21}
N 1760 80 1820 80 {lab=ret21}
N 1820 80 1820 120 {lab=ret21}
N 1820 120 1870 120 {lab=ret21}
N 1870 120 1920 120 {lab=ret21}
C {devices/capa.sym} 1870 150 0 0 {name=C_ret21 m=1 value=1.5f}
C {devices/lab_wire.sym} 1810 80 0 0 {name=l84 sig_type=std_logic lab=ret21}
C {coarse_unit.sym} 2000 80 0 0 {name=xu21}
C {devices/lab_pin.sym} 1920 80 0 0 {name=l85 sig_type=std_logic lab=C[21]}
C {devices/lab_pin.sym} 2080 120 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 2080 140 2080 180 {lab=VSS}
N 2080 40 2120 40 {lab=fwd22}
N 2120 40 2240 40 {lab=fwd22}
C {devices/capa.sym} 2120 10 2 0 {name=C_fwd22 m=1 value=1.5f}
C {devices/lab_wire.sym} 2200 40 0 0 {name=l87 sig_type=std_logic lab=fwd22}
N 2080 80 2140 80 {lab=ret22}
N 2140 80 2140 120 {lab=ret22}
N 2140 120 2190 120 {lab=ret22}
N 2190 120 2240 120 {lab=ret22}
C {devices/capa.sym} 2190 150 0 0 {name=C_ret22 m=1 value=1.5f}
C {devices/lab_wire.sym} 2130 80 0 0 {name=l88 sig_type=std_logic lab=ret22}
C {coarse_unit.sym} 2320 80 0 0 {name=xu22}
C {devices/lab_pin.sym} 2240 80 0 0 {name=l89 sig_type=std_logic lab=C[22]}
C {devices/lab_pin.sym} 2400 120 0 1 {name=l90 sig_type=std_logic lab=VDD}
N 2400 140 2400 180 {lab=VSS}
N 2400 40 2440 40 {lab=fwd23}
N 2440 40 2560 40 {lab=fwd23}
C {devices/capa.sym} 2440 10 2 0 {name=C_fwd23 m=1 value=1.5f}
C {devices/lab_wire.sym} 2520 40 0 0 {name=l91 sig_type=std_logic lab=fwd23}
N 2400 80 2460 80 {lab=ret23}
N 2460 80 2460 120 {lab=ret23}
N 2460 120 2510 120 {lab=ret23}
N 2510 120 2560 120 {lab=ret23}
C {devices/capa.sym} 2510 150 0 0 {name=C_ret23 m=1 value=1.5f}
C {devices/lab_wire.sym} 2450 80 0 0 {name=l92 sig_type=std_logic lab=ret23}
C {coarse_unit.sym} 2640 80 0 0 {name=xu23}
C {devices/lab_pin.sym} 2560 80 0 0 {name=l93 sig_type=std_logic lab=C[23]}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l94 sig_type=std_logic lab=VDD}
N 2720 140 2720 180 {lab=VSS}
N 270 180 480 180 {lab=VSS}
N 480 180 590 180 {lab=VSS}
N 590 180 800 180 {lab=VSS}
N 800 180 910 180 {lab=VSS}
N 910 180 1120 180 {lab=VSS}
N 1120 180 1230 180 {lab=VSS}
N 1230 180 1440 180 {lab=VSS}
N 1440 180 1550 180 {lab=VSS}
N 1550 180 1760 180 {lab=VSS}
N 1760 180 1870 180 {lab=VSS}
N 1870 180 2080 180 {lab=VSS}
N 2080 180 2190 180 {lab=VSS}
N 2190 180 2400 180 {lab=VSS}
N 2400 180 2510 180 {lab=VSS}
N 2510 180 2720 180 {lab=VSS}
C {devices/lab_pin.sym} 270 180 0 0 {name=l95 sig_type=std_logic lab=VSS}
N 520 -20 840 -20 {lab=VSS}
N 840 -20 1160 -20 {lab=VSS}
N 1160 -20 1480 -20 {lab=VSS}
N 1480 -20 1800 -20 {lab=VSS}
N 1800 -20 2120 -20 {lab=VSS}
N 2120 -20 2440 -20 {lab=VSS}
N 2440 -20 2760 -20 {lab=VSS}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {units 24 to 31} 360 260 0 0 0.3 0.3 {}
C {coarse_unit.sym} 400 420 0 0 {name=xu24}
C {devices/lab_pin.sym} 320 420 0 0 {name=l97 sig_type=std_logic lab=C[24]}
C {devices/lab_pin.sym} 480 460 0 1 {name=l98 sig_type=std_logic lab=VDD}
N 480 480 480 520 {lab=VSS}
N 480 380 520 380 {lab=fwd25}
N 520 380 640 380 {lab=fwd25}
C {devices/capa.sym} 520 350 2 0 {name=C_fwd25 m=1 value=1.5f}
C {devices/lab_wire.sym} 600 380 0 0 {name=l99 sig_type=std_logic lab=fwd25}
N 480 420 540 420 {lab=ret25}
N 540 420 540 460 {lab=ret25}
N 540 460 590 460 {lab=ret25}
N 590 460 640 460 {lab=ret25}
C {devices/capa.sym} 590 490 0 0 {name=C_ret25 m=1 value=1.5f}
C {devices/lab_wire.sym} 530 420 0 0 {name=l100 sig_type=std_logic lab=ret25}
C {coarse_unit.sym} 720 420 0 0 {name=xu25}
C {devices/lab_pin.sym} 640 420 0 0 {name=l101 sig_type=std_logic lab=C[25]}
C {devices/lab_pin.sym} 800 460 0 1 {name=l102 sig_type=std_logic lab=VDD}
N 800 480 800 520 {lab=VSS}
N 800 380 840 380 {lab=fwd26}
N 840 380 960 380 {lab=fwd26}
C {devices/capa.sym} 840 350 2 0 {name=C_fwd26 m=1 value=1.5f}
C {devices/lab_wire.sym} 920 380 0 0 {name=l103 sig_type=std_logic lab=fwd26}
N 800 420 860 420 {lab=ret26}
N 860 420 860 460 {lab=ret26}
N 860 460 910 460 {lab=ret26}
N 910 460 960 460 {lab=ret26}
C {devices/capa.sym} 910 490 0 0 {name=C_ret26 m=1 value=1.5f}
C {devices/lab_wire.sym} 850 420 0 0 {name=l104 sig_type=std_logic lab=ret26}
C {coarse_unit.sym} 1040 420 0 0 {name=xu26}
C {devices/lab_pin.sym} 960 420 0 0 {name=l105 sig_type=std_logic lab=C[26]}
C {devices/lab_pin.sym} 1120 460 0 1 {name=l106 sig_type=std_logic lab=VDD}
N 1120 480 1120 520 {lab=VSS}
N 1120 380 1160 380 {lab=fwd27}
N 1160 380 1280 380 {lab=fwd27}
C {devices/capa.sym} 1160 350 2 0 {name=C_fwd27 m=1 value=1.5f}
C {devices/lab_wire.sym} 1240 380 0 0 {name=l107 sig_type=std_logic lab=fwd27}
N 1120 420 1180 420 {lab=ret27}
N 1180 420 1180 460 {lab=ret27}
N 1180 460 1230 460 {lab=ret27}
N 1230 460 1280 460 {lab=ret27}
C {devices/capa.sym} 1230 490 0 0 {name=C_ret27 m=1 value=1.5f}
C {devices/lab_wire.sym} 1170 420 0 0 {name=l108 sig_type=std_logic lab=ret27}
C {coarse_unit.sym} 1360 420 0 0 {name=xu27}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l109 sig_type=std_logic lab=C[27]}
C {devices/lab_pin.sym} 1440 460 0 1 {name=l110 sig_type=std_logic lab=VDD}
N 1440 480 1440 520 {lab=VSS}
N 1440 380 1480 380 {lab=fwd28}
N 1480 380 1600 380 {lab=fwd28}
C {devices/capa.sym} 1480 350 2 0 {name=C_fwd28 m=1 value=1.5f}
C {devices/lab_wire.sym} 1560 380 0 0 {name=l111 sig_type=std_logic lab=fwd28}
N 1440 420 1500 420 {lab=ret28}
N 1500 420 1500 460 {lab=ret28}
N 1500 460 1550 460 {lab=ret28}
N 1550 460 1600 460 {lab=ret28}
C {devices/capa.sym} 1550 490 0 0 {name=C_ret28 m=1 value=1.5f}
C {devices/lab_wire.sym} 1490 420 0 0 {name=l112 sig_type=std_logic lab=ret28}
C {coarse_unit.sym} 1680 420 0 0 {name=xu28}
C {devices/lab_pin.sym} 1600 420 0 0 {name=l113 sig_type=std_logic lab=C[28]}
C {devices/lab_pin.sym} 1760 460 0 1 {name=l114 sig_type=std_logic lab=VDD}
N 1760 480 1760 520 {lab=VSS}
N 1760 380 1800 380 {lab=fwd29}
N 1800 380 1920 380 {lab=fwd29}
C {devices/capa.sym} 1800 350 2 0 {name=C_fwd29 m=1 value=1.5f}
C {devices/lab_wire.sym} 1880 380 0 0 {name=l115 sig_type=std_logic lab=fwd29}
N 1760 420 1820 420 {lab=ret29}
N 1820 420 1820 460 {lab=ret29}
N 1820 460 1870 460 {lab=ret29}
N 1870 460 1920 460 {lab=ret29}
C {devices/capa.sym} 1870 490 0 0 {name=C_ret29 m=1 value=1.5f}
C {devices/lab_wire.sym} 1810 420 0 0 {name=l116 sig_type=std_logic lab=ret29}
C {coarse_unit.sym} 2000 420 0 0 {name=xu29}
C {devices/lab_pin.sym} 1920 420 0 0 {name=l117 sig_type=std_logic lab=C[29]}
C {devices/lab_pin.sym} 2080 460 0 1 {name=l118 sig_type=std_logic lab=VDD}
N 2080 480 2080 520 {lab=VSS}
N 2080 380 2120 380 {lab=fwd30}
N 2120 380 2240 380 {lab=fwd30}
C {devices/capa.sym} 2120 350 2 0 {name=C_fwd30 m=1 value=1.5f}
C {devices/lab_wire.sym} 2200 380 0 0 {name=l119 sig_type=std_logic lab=fwd30}
N 2080 420 2140 420 {lab=ret30}
N 2140 420 2140 460 {lab=ret30}
N 2140 460 2190 460 {lab=ret30}
N 2190 460 2240 460 {lab=ret30}
C {devices/capa.sym} 2190 490 0 0 {name=C_ret30 m=1 value=1.5f}
C {devices/lab_wire.sym} 2130 420 0 0 {name=l120 sig_type=std_logic lab=ret30}
C {coarse_unit.sym} 2320 420 0 0 {name=xu30}
C {devices/lab_pin.sym} 2240 420 0 0 {name=l121 sig_type=std_logic lab=C[30]}
C {devices/lab_pin.sym} 2400 460 0 1 {name=l122 sig_type=std_logic lab=VDD}
N 2400 480 2400 520 {lab=VSS}
N 2400 380 2440 380 {lab=fwd31}
N 2440 380 2560 380 {lab=fwd31}
C {devices/capa.sym} 2440 350 2 0 {name=C_fwd31 m=1 value=1.5f}
C {devices/lab_wire.sym} 2520 380 0 0 {name=l123 sig_type=std_logic lab=fwd31}
N 2400 420 2460 420 {lab=ret31}
N 2460 420 2460 460 {lab=ret31}
N 2460 460 2510 460 {lab=ret31}
N 2510 460 2560 460 {lab=ret31}
C {devices/capa.sym} 2510 490 0 0 {name=C_ret31 m=1 value=1.5f}
C {devices/lab_wire.sym} 2450 420 0 0 {name=l124 sig_type=std_logic lab=ret31}
C {coarse_unit.sym} 2640 420 0 0 {name=xu31}
C {devices/lab_pin.sym} 2560 420 0 0 {name=l125 sig_type=std_logic lab=C[31]}
C {devices/lab_pin.sym} 2720 460 0 1 {name=l126 sig_type=std_logic lab=VDD}
N 2720 480 2720 520 {lab=VSS}
N 270 520 480 520 {lab=VSS}
N 480 520 590 520 {lab=VSS}
N 590 520 800 520 {lab=VSS}
N 800 520 910 520 {lab=VSS}
N 910 520 1120 520 {lab=VSS}
N 1120 520 1230 520 {lab=VSS}
N 1230 520 1440 520 {lab=VSS}
N 1440 520 1550 520 {lab=VSS}
N 1550 520 1760 520 {lab=VSS}
N 1760 520 1870 520 {lab=VSS}
N 1870 520 2080 520 {lab=VSS}
N 2080 520 2190 520 {lab=VSS}
N 2190 520 2400 520 {lab=VSS}
N 2400 520 2510 520 {lab=VSS}
N 2510 520 2720 520 {lab=VSS}
C {devices/lab_pin.sym} 270 520 0 0 {name=l127 sig_type=std_logic lab=VSS}
N 520 320 840 320 {lab=VSS}
N 840 320 1160 320 {lab=VSS}
N 1160 320 1480 320 {lab=VSS}
N 1480 320 1800 320 {lab=VSS}
N 1800 320 2120 320 {lab=VSS}
N 2120 320 2440 320 {lab=VSS}
N 2440 320 2760 320 {lab=VSS}
C {devices/lab_pin.sym} 520 320 0 0 {name=l128 sig_type=std_logic lab=VSS}
N 2720 -640 2760 -640 {lab=fwd8}
N 2760 -640 2840 -640 {lab=fwd8}
N 2840 -640 2840 -420 {lab=fwd8}
N 2840 -420 240 -420 {lab=fwd8}
N 240 -420 240 -300 {lab=fwd8}
N 240 -300 320 -300 {lab=fwd8}
C {devices/capa.sym} 2760 -670 2 0 {name=C_fwd8 m=1 value=1.5f}
C {devices/lab_wire.sym} 2820 -640 0 0 {name=l129 sig_type=std_logic lab=fwd8}
N 2720 -600 2800 -600 {lab=ret8}
N 2800 -600 2800 -440 {lab=ret8}
N 2800 -440 200 -440 {lab=ret8}
N 200 -440 200 -220 {lab=ret8}
N 200 -220 270 -220 {lab=ret8}
N 270 -220 320 -220 {lab=ret8}
C {devices/capa.sym} 270 -190 0 0 {name=C_ret8 m=1 value=1.5f}
C {devices/lab_wire.sym} 2770 -600 0 0 {name=l130 sig_type=std_logic lab=ret8}
N 2720 -300 2760 -300 {lab=fwd16}
N 2760 -300 2840 -300 {lab=fwd16}
N 2840 -300 2840 -80 {lab=fwd16}
N 2840 -80 240 -80 {lab=fwd16}
N 240 -80 240 40 {lab=fwd16}
N 240 40 320 40 {lab=fwd16}
C {devices/capa.sym} 2760 -330 2 0 {name=C_fwd16 m=1 value=1.5f}
C {devices/lab_wire.sym} 2820 -300 0 0 {name=l131 sig_type=std_logic lab=fwd16}
N 2720 -260 2800 -260 {lab=ret16}
N 2800 -260 2800 -100 {lab=ret16}
N 2800 -100 200 -100 {lab=ret16}
N 200 -100 200 120 {lab=ret16}
N 200 120 270 120 {lab=ret16}
N 270 120 320 120 {lab=ret16}
C {devices/capa.sym} 270 150 0 0 {name=C_ret16 m=1 value=1.5f}
C {devices/lab_wire.sym} 2770 -260 0 0 {name=l132 sig_type=std_logic lab=ret16}
N 2720 40 2760 40 {lab=fwd24}
N 2760 40 2840 40 {lab=fwd24}
N 2840 40 2840 260 {lab=fwd24}
N 2840 260 240 260 {lab=fwd24}
N 240 260 240 380 {lab=fwd24}
N 240 380 320 380 {lab=fwd24}
C {devices/capa.sym} 2760 10 2 0 {name=C_fwd24 m=1 value=1.5f}
C {devices/lab_wire.sym} 2820 40 0 0 {name=l133 sig_type=std_logic lab=fwd24}
N 2720 80 2800 80 {lab=ret24}
N 2800 80 2800 240 {lab=ret24}
N 2800 240 200 240 {lab=ret24}
N 200 240 200 460 {lab=ret24}
N 200 460 270 460 {lab=ret24}
N 270 460 320 460 {lab=ret24}
C {devices/capa.sym} 270 490 0 0 {name=C_ret24 m=1 value=1.5f}
C {devices/lab_wire.sym} 2770 80 0 0 {name=l134 sig_type=std_logic lab=ret24}
C {devices/ipin.sym} 200 -640 0 0 {name=p1 lab=IN}
N 200 -640 320 -640 {lab=IN}
C {devices/opin.sym} 200 -560 0 1 {name=p3 lab=OUT}
N 320 -560 200 -560 {lab=OUT}
C {devices/lab_pin.sym} 2720 420 0 1 {name=l135 sig_type=std_logic lab=VDD}
N 2720 380 2760 380 {lab=fwd32}
N 2760 380 2840 380 {lab=fwd32}
C {devices/capa.sym} 2760 350 2 0 {name=C_fwd32 m=1 value=1.5f}
C {devices/lab_wire.sym} 2880 380 0 0 {name=l136 sig_type=std_logic lab=fwd32}
N 2440 320 2760 320 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2960 360 0 0 {name=MD2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2960 520 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2840 380 2920 380 {lab=fwd32}
N 2940 360 2920 360 {lab=fwd32}
N 2920 360 2920 380 {lab=fwd32}
N 2920 380 2920 520 {lab=fwd32}
N 2920 520 2940 520 {lab=fwd32}
N 2980 330 2980 360 {lab=VDD}
N 2980 360 2980 390 {lab=VDD}
N 2980 330 2980 310 {lab=VDD}
C {devices/lab_pin.sym} 2980 310 0 1 {name=l137 sig_type=std_logic lab=VDD}
N 2980 490 2980 520 {lab=VSS}
N 2980 520 2980 550 {lab=VSS}
N 2980 550 2980 580 {lab=VSS}
C {devices/lab_pin.sym} 2980 580 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {last unit: RET_IN tied high, the idle level of a return path beyond the turn} 2000 620 0 0 0.25 0.25 {}
T {dummy gate on fwd32: unit 31 sees the load of a next unit} 2000 640 0 0 0.25 0.25 {}
T {estimated wire loads} 40 720 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 760 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 780 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 800 0 0 0.2 0.2 {}
T {fwd32 runs to the dummy gates as if to a next unit.} 40 820 0 0 0.2 0.2 {}
