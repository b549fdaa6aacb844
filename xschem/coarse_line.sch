v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_line.sch   32-unit NAND coarse delay line} 40 -1000 0 0 0.4 0.4 {}
T {C[i] high for i below the code. The edge runs forward through the enabled units and turns at the first low C[i].} 40 -960 0 0 0.25 0.25 {}
C {devices/ipin.sym} 60 -900 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} 60 -860 0 0 {name=p2 lab=C[31:0]}
C {devices/opin.sym} 60 -820 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 60 -780 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} 60 -740 0 1 {name=p5 lab=VSS}
C {coarse_unit.sym} 300 -600 0 0 {name=xu0}
C {devices/lab_pin.sym} 220 -640 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 380 -600 0 1 {name=l2 sig_type=std_logic lab=ret1}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l3 sig_type=std_logic lab=C[0]}
C {devices/lab_pin.sym} 380 -640 0 1 {name=l4 sig_type=std_logic lab=fwd1}
C {devices/lab_pin.sym} 220 -560 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 -560 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -540 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 600 -600 0 0 {name=xu1}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l8 sig_type=std_logic lab=fwd1}
C {devices/lab_pin.sym} 680 -600 0 1 {name=l9 sig_type=std_logic lab=ret2}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l10 sig_type=std_logic lab=C[1]}
C {devices/lab_pin.sym} 680 -640 0 1 {name=l11 sig_type=std_logic lab=fwd2}
C {devices/lab_pin.sym} 520 -560 0 0 {name=l12 sig_type=std_logic lab=ret1}
C {devices/lab_pin.sym} 680 -560 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -540 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 900 -600 0 0 {name=xu2}
C {devices/lab_pin.sym} 820 -640 0 0 {name=l15 sig_type=std_logic lab=fwd2}
C {devices/lab_pin.sym} 980 -600 0 1 {name=l16 sig_type=std_logic lab=ret3}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l17 sig_type=std_logic lab=C[2]}
C {devices/lab_pin.sym} 980 -640 0 1 {name=l18 sig_type=std_logic lab=fwd3}
C {devices/lab_pin.sym} 820 -560 0 0 {name=l19 sig_type=std_logic lab=ret2}
C {devices/lab_pin.sym} 980 -560 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -540 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1200 -600 0 0 {name=xu3}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l22 sig_type=std_logic lab=fwd3}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l23 sig_type=std_logic lab=ret4}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l24 sig_type=std_logic lab=C[3]}
C {devices/lab_pin.sym} 1280 -640 0 1 {name=l25 sig_type=std_logic lab=fwd4}
C {devices/lab_pin.sym} 1120 -560 0 0 {name=l26 sig_type=std_logic lab=ret3}
C {devices/lab_pin.sym} 1280 -560 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -540 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1500 -600 0 0 {name=xu4}
C {devices/lab_pin.sym} 1420 -640 0 0 {name=l29 sig_type=std_logic lab=fwd4}
C {devices/lab_pin.sym} 1580 -600 0 1 {name=l30 sig_type=std_logic lab=ret5}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l31 sig_type=std_logic lab=C[4]}
C {devices/lab_pin.sym} 1580 -640 0 1 {name=l32 sig_type=std_logic lab=fwd5}
C {devices/lab_pin.sym} 1420 -560 0 0 {name=l33 sig_type=std_logic lab=ret4}
C {devices/lab_pin.sym} 1580 -560 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -540 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1800 -600 0 0 {name=xu5}
C {devices/lab_pin.sym} 1720 -640 0 0 {name=l36 sig_type=std_logic lab=fwd5}
C {devices/lab_pin.sym} 1880 -600 0 1 {name=l37 sig_type=std_logic lab=ret6}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l38 sig_type=std_logic lab=C[5]}
C {devices/lab_pin.sym} 1880 -640 0 1 {name=l39 sig_type=std_logic lab=fwd6}
C {devices/lab_pin.sym} 1720 -560 0 0 {name=l40 sig_type=std_logic lab=ret5}
C {devices/lab_pin.sym} 1880 -560 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -540 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2100 -600 0 0 {name=xu6}
C {devices/lab_pin.sym} 2020 -640 0 0 {name=l43 sig_type=std_logic lab=fwd6}
C {devices/lab_pin.sym} 2180 -600 0 1 {name=l44 sig_type=std_logic lab=ret7}
C {devices/lab_pin.sym} 2020 -600 0 0 {name=l45 sig_type=std_logic lab=C[6]}
C {devices/lab_pin.sym} 2180 -640 0 1 {name=l46 sig_type=std_logic lab=fwd7}
C {devices/lab_pin.sym} 2020 -560 0 0 {name=l47 sig_type=std_logic lab=ret6}
C {devices/lab_pin.sym} 2180 -560 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -540 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2400 -600 0 0 {name=xu7}
C {devices/lab_pin.sym} 2320 -640 0 0 {name=l50 sig_type=std_logic lab=fwd7}
C {devices/lab_pin.sym} 2480 -600 0 1 {name=l51 sig_type=std_logic lab=ret8}
C {devices/lab_pin.sym} 2320 -600 0 0 {name=l52 sig_type=std_logic lab=C[7]}
C {devices/lab_pin.sym} 2480 -640 0 1 {name=l53 sig_type=std_logic lab=fwd8}
C {devices/lab_pin.sym} 2320 -560 0 0 {name=l54 sig_type=std_logic lab=ret7}
C {devices/lab_pin.sym} 2480 -560 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -540 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 300 -400 0 0 {name=xu8}
C {devices/lab_pin.sym} 220 -440 0 0 {name=l57 sig_type=std_logic lab=fwd8}
C {devices/lab_pin.sym} 380 -400 0 1 {name=l58 sig_type=std_logic lab=ret9}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l59 sig_type=std_logic lab=C[8]}
C {devices/lab_pin.sym} 380 -440 0 1 {name=l60 sig_type=std_logic lab=fwd9}
C {devices/lab_pin.sym} 220 -360 0 0 {name=l61 sig_type=std_logic lab=ret8}
C {devices/lab_pin.sym} 380 -360 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -340 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 600 -400 0 0 {name=xu9}
C {devices/lab_pin.sym} 520 -440 0 0 {name=l64 sig_type=std_logic lab=fwd9}
C {devices/lab_pin.sym} 680 -400 0 1 {name=l65 sig_type=std_logic lab=ret10}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l66 sig_type=std_logic lab=C[9]}
C {devices/lab_pin.sym} 680 -440 0 1 {name=l67 sig_type=std_logic lab=fwd10}
C {devices/lab_pin.sym} 520 -360 0 0 {name=l68 sig_type=std_logic lab=ret9}
C {devices/lab_pin.sym} 680 -360 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -340 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 900 -400 0 0 {name=xu10}
C {devices/lab_pin.sym} 820 -440 0 0 {name=l71 sig_type=std_logic lab=fwd10}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l72 sig_type=std_logic lab=ret11}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l73 sig_type=std_logic lab=C[10]}
C {devices/lab_pin.sym} 980 -440 0 1 {name=l74 sig_type=std_logic lab=fwd11}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l75 sig_type=std_logic lab=ret10}
C {devices/lab_pin.sym} 980 -360 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -340 0 1 {name=l77 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1200 -400 0 0 {name=xu11}
C {devices/lab_pin.sym} 1120 -440 0 0 {name=l78 sig_type=std_logic lab=fwd11}
C {devices/lab_pin.sym} 1280 -400 0 1 {name=l79 sig_type=std_logic lab=ret12}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l80 sig_type=std_logic lab=C[11]}
C {devices/lab_pin.sym} 1280 -440 0 1 {name=l81 sig_type=std_logic lab=fwd12}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l82 sig_type=std_logic lab=ret11}
C {devices/lab_pin.sym} 1280 -360 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -340 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1500 -400 0 0 {name=xu12}
C {devices/lab_pin.sym} 1420 -440 0 0 {name=l85 sig_type=std_logic lab=fwd12}
C {devices/lab_pin.sym} 1580 -400 0 1 {name=l86 sig_type=std_logic lab=ret13}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l87 sig_type=std_logic lab=C[12]}
C {devices/lab_pin.sym} 1580 -440 0 1 {name=l88 sig_type=std_logic lab=fwd13}
C {devices/lab_pin.sym} 1420 -360 0 0 {name=l89 sig_type=std_logic lab=ret12}
C {devices/lab_pin.sym} 1580 -360 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -340 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1800 -400 0 0 {name=xu13}
C {devices/lab_pin.sym} 1720 -440 0 0 {name=l92 sig_type=std_logic lab=fwd13}
C {devices/lab_pin.sym} 1880 -400 0 1 {name=l93 sig_type=std_logic lab=ret14}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l94 sig_type=std_logic lab=C[13]}
C {devices/lab_pin.sym} 1880 -440 0 1 {name=l95 sig_type=std_logic lab=fwd14}
C {devices/lab_pin.sym} 1720 -360 0 0 {name=l96 sig_type=std_logic lab=ret13}
C {devices/lab_pin.sym} 1880 -360 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -340 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2100 -400 0 0 {name=xu14}
C {devices/lab_pin.sym} 2020 -440 0 0 {name=l99 sig_type=std_logic lab=fwd14}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l100 sig_type=std_logic lab=ret15}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l101 sig_type=std_logic lab=C[14]}
C {devices/lab_pin.sym} 2180 -440 0 1 {name=l102 sig_type=std_logic lab=fwd15}
C {devices/lab_pin.sym} 2020 -360 0 0 {name=l103 sig_type=std_logic lab=ret14}
C {devices/lab_pin.sym} 2180 -360 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -340 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2400 -400 0 0 {name=xu15}
C {devices/lab_pin.sym} 2320 -440 0 0 {name=l106 sig_type=std_logic lab=fwd15}
C {devices/lab_pin.sym} 2480 -400 0 1 {name=l107 sig_type=std_logic lab=ret16}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l108 sig_type=std_logic lab=C[15]}
C {devices/lab_pin.sym} 2480 -440 0 1 {name=l109 sig_type=std_logic lab=fwd16}
C {devices/lab_pin.sym} 2320 -360 0 0 {name=l110 sig_type=std_logic lab=ret15}
C {devices/lab_pin.sym} 2480 -360 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -340 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 300 -200 0 0 {name=xu16}
C {devices/lab_pin.sym} 220 -240 0 0 {name=l113 sig_type=std_logic lab=fwd16}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l114 sig_type=std_logic lab=ret17}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l115 sig_type=std_logic lab=C[16]}
C {devices/lab_pin.sym} 380 -240 0 1 {name=l116 sig_type=std_logic lab=fwd17}
C {devices/lab_pin.sym} 220 -160 0 0 {name=l117 sig_type=std_logic lab=ret16}
C {devices/lab_pin.sym} 380 -160 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 600 -200 0 0 {name=xu17}
C {devices/lab_pin.sym} 520 -240 0 0 {name=l120 sig_type=std_logic lab=fwd17}
C {devices/lab_pin.sym} 680 -200 0 1 {name=l121 sig_type=std_logic lab=ret18}
C {devices/lab_pin.sym} 520 -200 0 0 {name=l122 sig_type=std_logic lab=C[17]}
C {devices/lab_pin.sym} 680 -240 0 1 {name=l123 sig_type=std_logic lab=fwd18}
C {devices/lab_pin.sym} 520 -160 0 0 {name=l124 sig_type=std_logic lab=ret17}
C {devices/lab_pin.sym} 680 -160 0 1 {name=l125 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -140 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 900 -200 0 0 {name=xu18}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l127 sig_type=std_logic lab=fwd18}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l128 sig_type=std_logic lab=ret19}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l129 sig_type=std_logic lab=C[18]}
C {devices/lab_pin.sym} 980 -240 0 1 {name=l130 sig_type=std_logic lab=fwd19}
C {devices/lab_pin.sym} 820 -160 0 0 {name=l131 sig_type=std_logic lab=ret18}
C {devices/lab_pin.sym} 980 -160 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -140 0 1 {name=l133 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1200 -200 0 0 {name=xu19}
C {devices/lab_pin.sym} 1120 -240 0 0 {name=l134 sig_type=std_logic lab=fwd19}
C {devices/lab_pin.sym} 1280 -200 0 1 {name=l135 sig_type=std_logic lab=ret20}
C {devices/lab_pin.sym} 1120 -200 0 0 {name=l136 sig_type=std_logic lab=C[19]}
C {devices/lab_pin.sym} 1280 -240 0 1 {name=l137 sig_type=std_logic lab=fwd20}
C {devices/lab_pin.sym} 1120 -160 0 0 {name=l138 sig_type=std_logic lab=ret19}
C {devices/lab_pin.sym} 1280 -160 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1500 -200 0 0 {name=xu20}
C {devices/lab_pin.sym} 1420 -240 0 0 {name=l141 sig_type=std_logic lab=fwd20}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l142 sig_type=std_logic lab=ret21}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l143 sig_type=std_logic lab=C[20]}
C {devices/lab_pin.sym} 1580 -240 0 1 {name=l144 sig_type=std_logic lab=fwd21}
C {devices/lab_pin.sym} 1420 -160 0 0 {name=l145 sig_type=std_logic lab=ret20}
C {devices/lab_pin.sym} 1580 -160 0 1 {name=l146 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -140 0 1 {name=l147 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1800 -200 0 0 {name=xu21}
C {devices/lab_pin.sym} 1720 -240 0 0 {name=l148 sig_type=std_logic lab=fwd21}
C {devices/lab_pin.sym} 1880 -200 0 1 {name=l149 sig_type=std_logic lab=ret22}
C {devices/lab_pin.sym} 1720 -200 0 0 {name=l150 sig_type=std_logic lab=C[21]}
C {devices/lab_pin.sym} 1880 -240 0 1 {name=l151 sig_type=std_logic lab=fwd22}
C {devices/lab_pin.sym} 1720 -160 0 0 {name=l152 sig_type=std_logic lab=ret21}
C {devices/lab_pin.sym} 1880 -160 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -140 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2100 -200 0 0 {name=xu22}
C {devices/lab_pin.sym} 2020 -240 0 0 {name=l155 sig_type=std_logic lab=fwd22}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l156 sig_type=std_logic lab=ret23}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l157 sig_type=std_logic lab=C[22]}
C {devices/lab_pin.sym} 2180 -240 0 1 {name=l158 sig_type=std_logic lab=fwd23}
C {devices/lab_pin.sym} 2020 -160 0 0 {name=l159 sig_type=std_logic lab=ret22}
C {devices/lab_pin.sym} 2180 -160 0 1 {name=l160 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 -140 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2400 -200 0 0 {name=xu23}
C {devices/lab_pin.sym} 2320 -240 0 0 {name=l162 sig_type=std_logic lab=fwd23}
C {devices/lab_pin.sym} 2480 -200 0 1 {name=l163 sig_type=std_logic lab=ret24}
C {devices/lab_pin.sym} 2320 -200 0 0 {name=l164 sig_type=std_logic lab=C[23]}
C {devices/lab_pin.sym} 2480 -240 0 1 {name=l165 sig_type=std_logic lab=fwd24}
C {devices/lab_pin.sym} 2320 -160 0 0 {name=l166 sig_type=std_logic lab=ret23}
C {devices/lab_pin.sym} 2480 -160 0 1 {name=l167 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -140 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 300 0 0 0 {name=xu24}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l169 sig_type=std_logic lab=fwd24}
C {devices/lab_pin.sym} 380 0 0 1 {name=l170 sig_type=std_logic lab=ret25}
C {devices/lab_pin.sym} 220 0 0 0 {name=l171 sig_type=std_logic lab=C[24]}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l172 sig_type=std_logic lab=fwd25}
C {devices/lab_pin.sym} 220 40 0 0 {name=l173 sig_type=std_logic lab=ret24}
C {devices/lab_pin.sym} 380 40 0 1 {name=l174 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 60 0 1 {name=l175 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 600 0 0 0 {name=xu25}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l176 sig_type=std_logic lab=fwd25}
C {devices/lab_pin.sym} 680 0 0 1 {name=l177 sig_type=std_logic lab=ret26}
C {devices/lab_pin.sym} 520 0 0 0 {name=l178 sig_type=std_logic lab=C[25]}
C {devices/lab_pin.sym} 680 -40 0 1 {name=l179 sig_type=std_logic lab=fwd26}
C {devices/lab_pin.sym} 520 40 0 0 {name=l180 sig_type=std_logic lab=ret25}
C {devices/lab_pin.sym} 680 40 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 60 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 900 0 0 0 {name=xu26}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l183 sig_type=std_logic lab=fwd26}
C {devices/lab_pin.sym} 980 0 0 1 {name=l184 sig_type=std_logic lab=ret27}
C {devices/lab_pin.sym} 820 0 0 0 {name=l185 sig_type=std_logic lab=C[26]}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l186 sig_type=std_logic lab=fwd27}
C {devices/lab_pin.sym} 820 40 0 0 {name=l187 sig_type=std_logic lab=ret26}
C {devices/lab_pin.sym} 980 40 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 60 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1200 0 0 0 {name=xu27}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l190 sig_type=std_logic lab=fwd27}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l191 sig_type=std_logic lab=ret28}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l192 sig_type=std_logic lab=C[27]}
C {devices/lab_pin.sym} 1280 -40 0 1 {name=l193 sig_type=std_logic lab=fwd28}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l194 sig_type=std_logic lab=ret27}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l195 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 60 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1500 0 0 0 {name=xu28}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l197 sig_type=std_logic lab=fwd28}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l198 sig_type=std_logic lab=ret29}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l199 sig_type=std_logic lab=C[28]}
C {devices/lab_pin.sym} 1580 -40 0 1 {name=l200 sig_type=std_logic lab=fwd29}
C {devices/lab_pin.sym} 1420 40 0 0 {name=l201 sig_type=std_logic lab=ret28}
C {devices/lab_pin.sym} 1580 40 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 60 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 1800 0 0 0 {name=xu29}
C {devices/lab_pin.sym} 1720 -40 0 0 {name=l204 sig_type=std_logic lab=fwd29}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l205 sig_type=std_logic lab=ret30}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l206 sig_type=std_logic lab=C[29]}
C {devices/lab_pin.sym} 1880 -40 0 1 {name=l207 sig_type=std_logic lab=fwd30}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l208 sig_type=std_logic lab=ret29}
C {devices/lab_pin.sym} 1880 40 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 60 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2100 0 0 0 {name=xu30}
C {devices/lab_pin.sym} 2020 -40 0 0 {name=l211 sig_type=std_logic lab=fwd30}
C {devices/lab_pin.sym} 2180 0 0 1 {name=l212 sig_type=std_logic lab=ret31}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l213 sig_type=std_logic lab=C[30]}
C {devices/lab_pin.sym} 2180 -40 0 1 {name=l214 sig_type=std_logic lab=fwd31}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l215 sig_type=std_logic lab=ret30}
C {devices/lab_pin.sym} 2180 40 0 1 {name=l216 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2180 60 0 1 {name=l217 sig_type=std_logic lab=VSS}
C {coarse_unit.sym} 2400 0 0 0 {name=xu31}
C {devices/lab_pin.sym} 2320 -40 0 0 {name=l218 sig_type=std_logic lab=fwd31}
C {devices/lab_pin.sym} 2480 0 0 1 {name=l219 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l220 sig_type=std_logic lab=C[31]}
C {devices/lab_pin.sym} 2480 -40 0 1 {name=l221 sig_type=std_logic lab=fwd32}
C {devices/lab_pin.sym} 2320 40 0 0 {name=l222 sig_type=std_logic lab=ret31}
C {devices/lab_pin.sym} 2480 40 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 60 0 1 {name=l224 sig_type=std_logic lab=VSS}
T {last unit: RET_IN tied high, the idle level of a return path beyond the turn} 300 230 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MD1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 350 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 320 0 0 {name=l227 sig_type=std_logic lab=fwd32}
C {devices/lab_pin.sym} 320 320 0 1 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 320 0 0 {name=MD2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 290 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 350 0 0 {name=l230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 480 320 0 0 {name=l231 sig_type=std_logic lab=fwd32}
C {devices/lab_pin.sym} 520 320 0 1 {name=l232 sig_type=std_logic lab=VDD}
T {dummy gate on fwd32: unit 31 sees the load of a next unit} 300 260 0 0 0.25 0.25 {}
T {estimated wire loads} 40 470 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 510 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 530 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 550 0 0 0.2 0.2 {}
T {fwd32 runs to the dummy gates as if to a next unit.} 40 570 0 0 0.2 0.2 {}
C {devices/capa.sym} 80 670 0 0 {name=C_fwd1 m=1 value=1.5f}
C {devices/lab_pin.sym} 80 640 0 1 {name=l233 lab=fwd1}
C {devices/lab_pin.sym} 80 700 0 1 {name=l234 lab=VSS}
C {devices/capa.sym} 200 670 0 0 {name=C_fwd2 m=1 value=1.5f}
C {devices/lab_pin.sym} 200 640 0 1 {name=l235 lab=fwd2}
C {devices/lab_pin.sym} 200 700 0 1 {name=l236 lab=VSS}
C {devices/capa.sym} 320 670 0 0 {name=C_fwd3 m=1 value=1.5f}
C {devices/lab_pin.sym} 320 640 0 1 {name=l237 lab=fwd3}
C {devices/lab_pin.sym} 320 700 0 1 {name=l238 lab=VSS}
C {devices/capa.sym} 440 670 0 0 {name=C_fwd4 m=1 value=1.5f}
C {devices/lab_pin.sym} 440 640 0 1 {name=l239 lab=fwd4}
C {devices/lab_pin.sym} 440 700 0 1 {name=l240 lab=VSS}
C {devices/capa.sym} 560 670 0 0 {name=C_fwd5 m=1 value=1.5f}
C {devices/lab_pin.sym} 560 640 0 1 {name=l241 lab=fwd5}
C {devices/lab_pin.sym} 560 700 0 1 {name=l242 lab=VSS}
C {devices/capa.sym} 680 670 0 0 {name=C_fwd6 m=1 value=1.5f}
C {devices/lab_pin.sym} 680 640 0 1 {name=l243 lab=fwd6}
C {devices/lab_pin.sym} 680 700 0 1 {name=l244 lab=VSS}
C {devices/capa.sym} 800 670 0 0 {name=C_fwd7 m=1 value=1.5f}
C {devices/lab_pin.sym} 800 640 0 1 {name=l245 lab=fwd7}
C {devices/lab_pin.sym} 800 700 0 1 {name=l246 lab=VSS}
C {devices/capa.sym} 920 670 0 0 {name=C_fwd8 m=1 value=1.5f}
C {devices/lab_pin.sym} 920 640 0 1 {name=l247 lab=fwd8}
C {devices/lab_pin.sym} 920 700 0 1 {name=l248 lab=VSS}
C {devices/capa.sym} 1040 670 0 0 {name=C_fwd9 m=1 value=1.5f}
C {devices/lab_pin.sym} 1040 640 0 1 {name=l249 lab=fwd9}
C {devices/lab_pin.sym} 1040 700 0 1 {name=l250 lab=VSS}
C {devices/capa.sym} 1160 670 0 0 {name=C_fwd10 m=1 value=1.5f}
C {devices/lab_pin.sym} 1160 640 0 1 {name=l251 lab=fwd10}
C {devices/lab_pin.sym} 1160 700 0 1 {name=l252 lab=VSS}
C {devices/capa.sym} 1280 670 0 0 {name=C_fwd11 m=1 value=1.5f}
C {devices/lab_pin.sym} 1280 640 0 1 {name=l253 lab=fwd11}
C {devices/lab_pin.sym} 1280 700 0 1 {name=l254 lab=VSS}
C {devices/capa.sym} 1400 670 0 0 {name=C_fwd12 m=1 value=1.5f}
C {devices/lab_pin.sym} 1400 640 0 1 {name=l255 lab=fwd12}
C {devices/lab_pin.sym} 1400 700 0 1 {name=l256 lab=VSS}
C {devices/capa.sym} 1520 670 0 0 {name=C_fwd13 m=1 value=1.5f}
C {devices/lab_pin.sym} 1520 640 0 1 {name=l257 lab=fwd13}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l258 lab=VSS}
C {devices/capa.sym} 1640 670 0 0 {name=C_fwd14 m=1 value=1.5f}
C {devices/lab_pin.sym} 1640 640 0 1 {name=l259 lab=fwd14}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l260 lab=VSS}
C {devices/capa.sym} 1760 670 0 0 {name=C_fwd15 m=1 value=1.5f}
C {devices/lab_pin.sym} 1760 640 0 1 {name=l261 lab=fwd15}
C {devices/lab_pin.sym} 1760 700 0 1 {name=l262 lab=VSS}
C {devices/capa.sym} 1880 670 0 0 {name=C_fwd16 m=1 value=1.5f}
C {devices/lab_pin.sym} 1880 640 0 1 {name=l263 lab=fwd16}
C {devices/lab_pin.sym} 1880 700 0 1 {name=l264 lab=VSS}
C {devices/capa.sym} 80 810 0 0 {name=C_fwd17 m=1 value=1.5f}
C {devices/lab_pin.sym} 80 780 0 1 {name=l265 lab=fwd17}
C {devices/lab_pin.sym} 80 840 0 1 {name=l266 lab=VSS}
C {devices/capa.sym} 200 810 0 0 {name=C_fwd18 m=1 value=1.5f}
C {devices/lab_pin.sym} 200 780 0 1 {name=l267 lab=fwd18}
C {devices/lab_pin.sym} 200 840 0 1 {name=l268 lab=VSS}
C {devices/capa.sym} 320 810 0 0 {name=C_fwd19 m=1 value=1.5f}
C {devices/lab_pin.sym} 320 780 0 1 {name=l269 lab=fwd19}
C {devices/lab_pin.sym} 320 840 0 1 {name=l270 lab=VSS}
C {devices/capa.sym} 440 810 0 0 {name=C_fwd20 m=1 value=1.5f}
C {devices/lab_pin.sym} 440 780 0 1 {name=l271 lab=fwd20}
C {devices/lab_pin.sym} 440 840 0 1 {name=l272 lab=VSS}
C {devices/capa.sym} 560 810 0 0 {name=C_fwd21 m=1 value=1.5f}
C {devices/lab_pin.sym} 560 780 0 1 {name=l273 lab=fwd21}
C {devices/lab_pin.sym} 560 840 0 1 {name=l274 lab=VSS}
C {devices/capa.sym} 680 810 0 0 {name=C_fwd22 m=1 value=1.5f}
C {devices/lab_pin.sym} 680 780 0 1 {name=l275 lab=fwd22}
C {devices/lab_pin.sym} 680 840 0 1 {name=l276 lab=VSS}
C {devices/capa.sym} 800 810 0 0 {name=C_fwd23 m=1 value=1.5f}
C {devices/lab_pin.sym} 800 780 0 1 {name=l277 lab=fwd23}
C {devices/lab_pin.sym} 800 840 0 1 {name=l278 lab=VSS}
C {devices/capa.sym} 920 810 0 0 {name=C_fwd24 m=1 value=1.5f}
C {devices/lab_pin.sym} 920 780 0 1 {name=l279 lab=fwd24}
C {devices/lab_pin.sym} 920 840 0 1 {name=l280 lab=VSS}
C {devices/capa.sym} 1040 810 0 0 {name=C_fwd25 m=1 value=1.5f}
C {devices/lab_pin.sym} 1040 780 0 1 {name=l281 lab=fwd25}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l282 lab=VSS}
C {devices/capa.sym} 1160 810 0 0 {name=C_fwd26 m=1 value=1.5f}
C {devices/lab_pin.sym} 1160 780 0 1 {name=l283 lab=fwd26}
C {devices/lab_pin.sym} 1160 840 0 1 {name=l284 lab=VSS}
C {devices/capa.sym} 1280 810 0 0 {name=C_fwd27 m=1 value=1.5f}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l285 lab=fwd27}
C {devices/lab_pin.sym} 1280 840 0 1 {name=l286 lab=VSS}
C {devices/capa.sym} 1400 810 0 0 {name=C_fwd28 m=1 value=1.5f}
C {devices/lab_pin.sym} 1400 780 0 1 {name=l287 lab=fwd28}
C {devices/lab_pin.sym} 1400 840 0 1 {name=l288 lab=VSS}
C {devices/capa.sym} 1520 810 0 0 {name=C_fwd29 m=1 value=1.5f}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l289 lab=fwd29}
C {devices/lab_pin.sym} 1520 840 0 1 {name=l290 lab=VSS}
C {devices/capa.sym} 1640 810 0 0 {name=C_fwd30 m=1 value=1.5f}
C {devices/lab_pin.sym} 1640 780 0 1 {name=l291 lab=fwd30}
C {devices/lab_pin.sym} 1640 840 0 1 {name=l292 lab=VSS}
C {devices/capa.sym} 1760 810 0 0 {name=C_fwd31 m=1 value=1.5f}
C {devices/lab_pin.sym} 1760 780 0 1 {name=l293 lab=fwd31}
C {devices/lab_pin.sym} 1760 840 0 1 {name=l294 lab=VSS}
C {devices/capa.sym} 1880 810 0 0 {name=C_fwd32 m=1 value=1.5f}
C {devices/lab_pin.sym} 1880 780 0 1 {name=l295 lab=fwd32}
C {devices/lab_pin.sym} 1880 840 0 1 {name=l296 lab=VSS}
C {devices/capa.sym} 80 950 0 0 {name=C_ret1 m=1 value=1.5f}
C {devices/lab_pin.sym} 80 920 0 1 {name=l297 lab=ret1}
C {devices/lab_pin.sym} 80 980 0 1 {name=l298 lab=VSS}
C {devices/capa.sym} 200 950 0 0 {name=C_ret2 m=1 value=1.5f}
C {devices/lab_pin.sym} 200 920 0 1 {name=l299 lab=ret2}
C {devices/lab_pin.sym} 200 980 0 1 {name=l300 lab=VSS}
C {devices/capa.sym} 320 950 0 0 {name=C_ret3 m=1 value=1.5f}
C {devices/lab_pin.sym} 320 920 0 1 {name=l301 lab=ret3}
C {devices/lab_pin.sym} 320 980 0 1 {name=l302 lab=VSS}
C {devices/capa.sym} 440 950 0 0 {name=C_ret4 m=1 value=1.5f}
C {devices/lab_pin.sym} 440 920 0 1 {name=l303 lab=ret4}
C {devices/lab_pin.sym} 440 980 0 1 {name=l304 lab=VSS}
C {devices/capa.sym} 560 950 0 0 {name=C_ret5 m=1 value=1.5f}
C {devices/lab_pin.sym} 560 920 0 1 {name=l305 lab=ret5}
C {devices/lab_pin.sym} 560 980 0 1 {name=l306 lab=VSS}
C {devices/capa.sym} 680 950 0 0 {name=C_ret6 m=1 value=1.5f}
C {devices/lab_pin.sym} 680 920 0 1 {name=l307 lab=ret6}
C {devices/lab_pin.sym} 680 980 0 1 {name=l308 lab=VSS}
C {devices/capa.sym} 800 950 0 0 {name=C_ret7 m=1 value=1.5f}
C {devices/lab_pin.sym} 800 920 0 1 {name=l309 lab=ret7}
C {devices/lab_pin.sym} 800 980 0 1 {name=l310 lab=VSS}
C {devices/capa.sym} 920 950 0 0 {name=C_ret8 m=1 value=1.5f}
C {devices/lab_pin.sym} 920 920 0 1 {name=l311 lab=ret8}
C {devices/lab_pin.sym} 920 980 0 1 {name=l312 lab=VSS}
C {devices/capa.sym} 1040 950 0 0 {name=C_ret9 m=1 value=1.5f}
C {devices/lab_pin.sym} 1040 920 0 1 {name=l313 lab=ret9}
C {devices/lab_pin.sym} 1040 980 0 1 {name=l314 lab=VSS}
C {devices/capa.sym} 1160 950 0 0 {name=C_ret10 m=1 value=1.5f}
C {devices/lab_pin.sym} 1160 920 0 1 {name=l315 lab=ret10}
C {devices/lab_pin.sym} 1160 980 0 1 {name=l316 lab=VSS}
C {devices/capa.sym} 1280 950 0 0 {name=C_ret11 m=1 value=1.5f}
C {devices/lab_pin.sym} 1280 920 0 1 {name=l317 lab=ret11}
C {devices/lab_pin.sym} 1280 980 0 1 {name=l318 lab=VSS}
C {devices/capa.sym} 1400 950 0 0 {name=C_ret12 m=1 value=1.5f}
C {devices/lab_pin.sym} 1400 920 0 1 {name=l319 lab=ret12}
C {devices/lab_pin.sym} 1400 980 0 1 {name=l320 lab=VSS}
C {devices/capa.sym} 1520 950 0 0 {name=C_ret13 m=1 value=1.5f}
C {devices/lab_pin.sym} 1520 920 0 1 {name=l321 lab=ret13}
C {devices/lab_pin.sym} 1520 980 0 1 {name=l322 lab=VSS}
C {devices/capa.sym} 1640 950 0 0 {name=C_ret14 m=1 value=1.5f}
C {devices/lab_pin.sym} 1640 920 0 1 {name=l323 lab=ret14}
C {devices/lab_pin.sym} 1640 980 0 1 {name=l324 lab=VSS}
C {devices/capa.sym} 1760 950 0 0 {name=C_ret15 m=1 value=1.5f}
C {devices/lab_pin.sym} 1760 920 0 1 {name=l325 lab=ret15}
C {devices/lab_pin.sym} 1760 980 0 1 {name=l326 lab=VSS}
C {devices/capa.sym} 1880 950 0 0 {name=C_ret16 m=1 value=1.5f}
C {devices/lab_pin.sym} 1880 920 0 1 {name=l327 lab=ret16}
C {devices/lab_pin.sym} 1880 980 0 1 {name=l328 lab=VSS}
C {devices/capa.sym} 80 1090 0 0 {name=C_ret17 m=1 value=1.5f}
C {devices/lab_pin.sym} 80 1060 0 1 {name=l329 lab=ret17}
C {devices/lab_pin.sym} 80 1120 0 1 {name=l330 lab=VSS}
C {devices/capa.sym} 200 1090 0 0 {name=C_ret18 m=1 value=1.5f}
C {devices/lab_pin.sym} 200 1060 0 1 {name=l331 lab=ret18}
C {devices/lab_pin.sym} 200 1120 0 1 {name=l332 lab=VSS}
C {devices/capa.sym} 320 1090 0 0 {name=C_ret19 m=1 value=1.5f}
C {devices/lab_pin.sym} 320 1060 0 1 {name=l333 lab=ret19}
C {devices/lab_pin.sym} 320 1120 0 1 {name=l334 lab=VSS}
C {devices/capa.sym} 440 1090 0 0 {name=C_ret20 m=1 value=1.5f}
C {devices/lab_pin.sym} 440 1060 0 1 {name=l335 lab=ret20}
C {devices/lab_pin.sym} 440 1120 0 1 {name=l336 lab=VSS}
C {devices/capa.sym} 560 1090 0 0 {name=C_ret21 m=1 value=1.5f}
C {devices/lab_pin.sym} 560 1060 0 1 {name=l337 lab=ret21}
C {devices/lab_pin.sym} 560 1120 0 1 {name=l338 lab=VSS}
C {devices/capa.sym} 680 1090 0 0 {name=C_ret22 m=1 value=1.5f}
C {devices/lab_pin.sym} 680 1060 0 1 {name=l339 lab=ret22}
C {devices/lab_pin.sym} 680 1120 0 1 {name=l340 lab=VSS}
C {devices/capa.sym} 800 1090 0 0 {name=C_ret23 m=1 value=1.5f}
C {devices/lab_pin.sym} 800 1060 0 1 {name=l341 lab=ret23}
C {devices/lab_pin.sym} 800 1120 0 1 {name=l342 lab=VSS}
C {devices/capa.sym} 920 1090 0 0 {name=C_ret24 m=1 value=1.5f}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l343 lab=ret24}
C {devices/lab_pin.sym} 920 1120 0 1 {name=l344 lab=VSS}
C {devices/capa.sym} 1040 1090 0 0 {name=C_ret25 m=1 value=1.5f}
C {devices/lab_pin.sym} 1040 1060 0 1 {name=l345 lab=ret25}
C {devices/lab_pin.sym} 1040 1120 0 1 {name=l346 lab=VSS}
C {devices/capa.sym} 1160 1090 0 0 {name=C_ret26 m=1 value=1.5f}
C {devices/lab_pin.sym} 1160 1060 0 1 {name=l347 lab=ret26}
C {devices/lab_pin.sym} 1160 1120 0 1 {name=l348 lab=VSS}
C {devices/capa.sym} 1280 1090 0 0 {name=C_ret27 m=1 value=1.5f}
C {devices/lab_pin.sym} 1280 1060 0 1 {name=l349 lab=ret27}
C {devices/lab_pin.sym} 1280 1120 0 1 {name=l350 lab=VSS}
C {devices/capa.sym} 1400 1090 0 0 {name=C_ret28 m=1 value=1.5f}
C {devices/lab_pin.sym} 1400 1060 0 1 {name=l351 lab=ret28}
C {devices/lab_pin.sym} 1400 1120 0 1 {name=l352 lab=VSS}
C {devices/capa.sym} 1520 1090 0 0 {name=C_ret29 m=1 value=1.5f}
C {devices/lab_pin.sym} 1520 1060 0 1 {name=l353 lab=ret29}
C {devices/lab_pin.sym} 1520 1120 0 1 {name=l354 lab=VSS}
C {devices/capa.sym} 1640 1090 0 0 {name=C_ret30 m=1 value=1.5f}
C {devices/lab_pin.sym} 1640 1060 0 1 {name=l355 lab=ret30}
C {devices/lab_pin.sym} 1640 1120 0 1 {name=l356 lab=VSS}
C {devices/capa.sym} 1760 1090 0 0 {name=C_ret31 m=1 value=1.5f}
C {devices/lab_pin.sym} 1760 1060 0 1 {name=l357 lab=ret31}
C {devices/lab_pin.sym} 1760 1120 0 1 {name=l358 lab=VSS}
