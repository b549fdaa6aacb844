v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {monitor.sch   phase-error window detector} 40 -1060 0 0 0.4 0.4 {}
C {devices/ipin.sym} 100 -820 0 0 {name=p1 lab=CLK0}
C {devices/ipin.sym} 100 -570 0 0 {name=p2 lab=SCLK}
C {devices/iopin.sym} 100 -980 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 100 -950 0 1 {name=p4 lab=VSS}
C {receiver.sym} 240 -820 0 0 {name=xrc}
N 240 -860 240 -880 {lab=VDD}
N 240 -780 240 -760 {lab=VSS}
C {devices/lab_pin.sym} 240 -880 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -760 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {receiver.sym} 240 -570 0 0 {name=xrs}
N 240 -610 240 -630 {lab=VDD}
N 240 -530 240 -510 {lab=VSS}
C {devices/lab_pin.sym} 240 -630 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 240 -510 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 100 -820 200 -820 {lab=CLK0}
N 100 -570 200 -570 {lab=SCLK}
T {receiver replicas, each loaded} 160 -920 0 0 0.25 0.25 {}
T {by one offset and one replica path} 160 -900 0 0 0.25 0.25 {}
C {monitor_replica.sym} 560 -820 0 0 {name=xpc}
N 560 -860 560 -880 {lab=VDD}
N 560 -780 560 -760 {lab=VSS}
C {devices/lab_pin.sym} 560 -880 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -760 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {monitor_offset.sym} 560 -680 0 0 {name=xos}
N 560 -720 560 -740 {lab=VDD}
N 560 -640 560 -620 {lab=VSS}
C {devices/lab_pin.sym} 560 -740 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -620 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {monitor_replica.sym} 560 -460 0 0 {name=xps}
N 560 -500 560 -520 {lab=VDD}
N 560 -420 560 -400 {lab=VSS}
C {devices/lab_pin.sym} 560 -520 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {monitor_offset.sym} 560 -320 0 0 {name=xoc}
N 560 -360 560 -380 {lab=VDD}
N 560 -280 560 -260 {lab=VSS}
C {devices/lab_pin.sym} 560 -380 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 560 -260 0 0 {name=l12 sig_type=std_logic lab=VSS}
N 280 -820 340 -820 {lab=clk0_rx}
C {devices/capa.sym} 340 -790 0 0 {name=C_clk0_rx m=1 value=2f}
C {devices/lab_pin.sym} 340 -760 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 -820 0 0 {name=l14 sig_type=std_logic lab=clk0_rx}
N 340 -820 400 -820 {lab=clk0_rx}
N 400 -820 500 -820 {lab=clk0_rx}
N 400 -820 400 -320 {lab=clk0_rx}
N 400 -320 500 -320 {lab=clk0_rx}
N 280 -570 320 -570 {lab=sclk_rx}
C {devices/capa.sym} 320 -540 0 0 {name=C_sclk_rx m=1 value=2f}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 440 -570 0 0 {name=l16 sig_type=std_logic lab=sclk_rx}
N 320 -570 440 -570 {lab=sclk_rx}
N 440 -570 440 -680 {lab=sclk_rx}
N 440 -680 500 -680 {lab=sclk_rx}
N 440 -570 440 -460 {lab=sclk_rx}
N 440 -460 500 -460 {lab=sclk_rx}
T {SCLK late by the offset} 460 -590 0 0 0.25 0.25 {}
T {clocks the LATE flop} 460 -570 0 0 0.25 0.25 {}
T {CLK0 late by the offset} 460 -230 0 0 0.25 0.25 {}
T {clocks the EARLY flop} 460 -210 0 0 0.25 0.25 {}
C {monitor_flop.sym} 920 -750 0 0 {name=xfl}
N 920 -800 920 -820 {lab=VDD}
N 920 -700 920 -680 {lab=VSS}
C {devices/lab_pin.sym} 920 -820 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -680 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {monitor_flop.sym} 920 -390 0 0 {name=xfe}
N 920 -440 920 -460 {lab=VDD}
N 920 -340 920 -320 {lab=VSS}
C {devices/lab_pin.sym} 920 -460 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l20 sig_type=std_logic lab=VSS}
N 620 -820 700 -820 {lab=clk0_data}
C {devices/capa.sym} 700 -790 0 0 {name=C_clk0_data m=1 value=1f}
C {devices/lab_pin.sym} 700 -760 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 700 -820 780 -820 {lab=clk0_data}
N 780 -820 780 -760 {lab=clk0_data}
N 780 -760 860 -760 {lab=clk0_data}
C {devices/lab_wire.sym} 780 -820 0 0 {name=l22 sig_type=std_logic lab=clk0_data}
N 620 -680 700 -680 {lab=sclk_late}
C {devices/capa.sym} 700 -650 0 0 {name=C_sclk_late m=1 value=1f}
C {devices/lab_pin.sym} 700 -620 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 700 -680 800 -680 {lab=sclk_late}
N 800 -680 800 -740 {lab=sclk_late}
N 800 -740 860 -740 {lab=sclk_late}
C {devices/lab_wire.sym} 800 -680 0 0 {name=l24 sig_type=std_logic lab=sclk_late}
N 620 -460 700 -460 {lab=sclk_data}
C {devices/capa.sym} 700 -430 0 0 {name=C_sclk_data m=1 value=1f}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 700 -460 780 -460 {lab=sclk_data}
N 780 -460 780 -400 {lab=sclk_data}
N 780 -400 860 -400 {lab=sclk_data}
C {devices/lab_wire.sym} 780 -460 0 0 {name=l26 sig_type=std_logic lab=sclk_data}
N 620 -320 700 -320 {lab=clk0_late}
C {devices/capa.sym} 700 -290 0 0 {name=C_clk0_late m=1 value=1f}
C {devices/lab_pin.sym} 700 -260 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 700 -320 800 -320 {lab=clk0_late}
N 800 -320 800 -380 {lab=clk0_late}
N 800 -380 860 -380 {lab=clk0_late}
C {devices/lab_wire.sym} 800 -320 0 0 {name=l28 sig_type=std_logic lab=clk0_late}
N 980 -760 1060 -760 {lab=LATE}
C {devices/opin.sym} 1060 -760 0 0 {name=p5 lab=LATE}
N 980 -400 1060 -400 {lab=EARLY}
C {devices/opin.sym} 1060 -400 0 0 {name=p6 lab=EARLY}
T {LATE: CLK0 still low} 880 -900 0 0 0.25 0.25 {}
T {when delayed SCLK rises} 880 -880 0 0 0.25 0.25 {}
T {EARLY: SCLK still low} 880 -540 0 0 0.25 0.25 {}
T {when delayed CLK0 rises} 880 -520 0 0 0.25 0.25 {}
T {estimated wire loads} 40 -160 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. Ports are loaded on the sheet above.} 40 -120 0 0 0.2 0.2 {}
T {sclk_rx and clk0_rx run 20 um to an offset and a replica, the other nets 10 um to a flop.} 40 -100 0 0 0.2 0.2 {}
