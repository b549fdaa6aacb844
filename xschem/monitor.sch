v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor.sch   phase-error window detector} 40 -1160 0 0 0.4 0.4 {}
C {devices/ipin.sym} 40 -1060 0 0 {name=p1 lab=SCLK}
C {devices/ipin.sym} 40 -1030 0 0 {name=p2 lab=CLK0}
C {devices/opin.sym} 40 -1000 0 0 {name=p3 lab=EARLY}
C {devices/opin.sym} 40 -970 0 0 {name=p4 lab=LATE}
C {devices/iopin.sym} 40 -940 0 1 {name=p5 lab=VDD}
C {devices/iopin.sym} 40 -910 0 1 {name=p6 lab=VSS}
T {receiver replicas, each loaded by one offset and one replica path} 200 -1060 0 0 0.25 0.25 {}
C {receiver.sym} 260 -800 0 0 {name=xrs}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l1 lab=SCLK}
C {devices/lab_pin.sym} 300 -800 0 1 {name=l2 lab=sclk_rx}
C {devices/lab_pin.sym} 260 -840 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 260 -760 0 0 {name=l4 lab=VSS}
C {receiver.sym} 260 -500 0 0 {name=xrc}
C {devices/lab_pin.sym} 220 -500 0 0 {name=l5 lab=CLK0}
C {devices/lab_pin.sym} 300 -500 0 1 {name=l6 lab=clk0_rx}
C {devices/lab_pin.sym} 260 -540 0 0 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 260 -460 0 0 {name=l8 lab=VSS}
T {SCLK late by the offset clocks the LATE flop} 460 -960 0 0 0.25 0.25 {}
C {monitor_offset.sym} 560 -860 0 0 {name=xos}
C {devices/lab_pin.sym} 500 -860 0 0 {name=l9 lab=sclk_rx}
C {devices/lab_pin.sym} 620 -860 0 1 {name=l10 lab=sclk_late}
C {devices/lab_pin.sym} 560 -900 0 0 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 560 -820 0 0 {name=l12 lab=VSS}
C {monitor_replica.sym} 560 -720 0 0 {name=xps}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l13 lab=sclk_rx}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l14 lab=sclk_data}
C {devices/lab_pin.sym} 560 -760 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 560 -680 0 0 {name=l16 lab=VSS}
T {CLK0 late by the offset clocks the EARLY flop} 460 -660 0 0 0.25 0.25 {}
C {monitor_offset.sym} 560 -560 0 0 {name=xoc}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l17 lab=clk0_rx}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l18 lab=clk0_late}
C {devices/lab_pin.sym} 560 -600 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 560 -520 0 0 {name=l20 lab=VSS}
C {monitor_replica.sym} 560 -420 0 0 {name=xpc}
C {devices/lab_pin.sym} 500 -420 0 0 {name=l21 lab=clk0_rx}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l22 lab=clk0_data}
C {devices/lab_pin.sym} 560 -460 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 560 -380 0 0 {name=l24 lab=VSS}
T {LATE: CLK0 still low when delayed SCLK rises} 880 -960 0 0 0.25 0.25 {}
C {monitor_flop.sym} 960 -860 0 0 {name=xfl}
C {devices/lab_pin.sym} 900 -870 0 0 {name=l25 lab=clk0_data}
C {devices/lab_pin.sym} 900 -850 0 0 {name=l26 lab=sclk_late}
C {devices/lab_pin.sym} 1020 -870 0 1 {name=l27 lab=LATE}
C {devices/lab_pin.sym} 960 -910 0 0 {name=l28 lab=VDD}
C {devices/lab_pin.sym} 960 -810 0 0 {name=l29 lab=VSS}
T {EARLY: SCLK still low when delayed CLK0 rises} 880 -660 0 0 0.25 0.25 {}
C {monitor_flop.sym} 960 -560 0 0 {name=xfe}
C {devices/lab_pin.sym} 900 -570 0 0 {name=l30 lab=sclk_data}
C {devices/lab_pin.sym} 900 -550 0 0 {name=l31 lab=clk0_late}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l32 lab=EARLY}
C {devices/lab_pin.sym} 960 -610 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 960 -510 0 0 {name=l34 lab=VSS}
T {estimated wire loads} 40 -400 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 -360 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 -340 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 -320 0 0 0.2 0.2 {}
T {sclk_rx and clk0_rx run 20 um to an offset and a replica, the other nets 10 um to a flop.} 40 -300 0 0 0.2 0.2 {}
C {devices/capa.sym} 240 -200 0 0 {name=C_sclk_rx m=1 value=2f}
C {devices/lab_pin.sym} 240 -230 0 1 {name=l35 lab=sclk_rx}
C {devices/lab_pin.sym} 240 -170 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 360 -200 0 0 {name=C_clk0_rx m=1 value=2f}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l37 lab=clk0_rx}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 480 -200 0 0 {name=C_sclk_late m=1 value=1f}
C {devices/lab_pin.sym} 480 -230 0 1 {name=l39 lab=sclk_late}
C {devices/lab_pin.sym} 480 -170 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 600 -200 0 0 {name=C_clk0_late m=1 value=1f}
C {devices/lab_pin.sym} 600 -230 0 1 {name=l41 lab=clk0_late}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 720 -200 0 0 {name=C_sclk_data m=1 value=1f}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l43 lab=sclk_data}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l44 lab=VSS}
C {devices/capa.sym} 840 -200 0 0 {name=C_clk0_data m=1 value=1f}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l45 lab=clk0_data}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l46 lab=VSS}
