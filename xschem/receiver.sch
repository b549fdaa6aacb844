v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {receiver.sch   CMOS clock input receiver} 40 -560 0 0 0.4 0.4 {}
C {devices/ipin.sym} 80 -250 0 0 {name=p1 lab=A}
C {devices/opin.sym} 640 -250 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} 60 -380 0 1 {name=p3 lab=VDD}
C {devices/iopin.sym} 60 -120 0 1 {name=p4 lab=VSS}

T {first stage: about 4 fF input, under the 5 fF budget} 40 -490 0 0 0.25 0.25 {}
T {Wp/Wn 2.2 then 1.9: duty distortion centred between -40 and 125 C} 40 -465 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=M1 L=0.15 W=2.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l1 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 180 -200 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l2 lab=VSS}
T {second stage 2.4x: drives the adjuster and detector inputs} 400 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=M3 L=0.15 W=4.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l3 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=M4 L=0.15 W=2.4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l4 lab=VSS}
C {devices/capa.sym} 320 -200 0 0 {name=C_mid m=1 value=0.3f}
C {devices/lab_wire.sym} 290 -250 0 0 {name=l5 lab=mid}

T {estimated wire loads} 40 -60 0 0 0.3 0.3 {}
T {0.1 fF per um of expected route, to VSS. A net between neighbouring devices in a cell is 3 um (0.3 fF)} 40 -20 0 0 0.2 0.2 {}
T {and a net between line units 15 um (1.5 fF). Ports are loaded on the sheet above.} 40 0 0 0 0.2 0.2 {}
T {Series-stack nodes get none, because their shared diffusion is already in ad and as.} 40 20 0 0 0.2 0.2 {}
N 160 -300 160 -200 {lab=A}
N 80 -250 160 -250 {lab=A}
N 200 -270 200 -230 {lab=mid}
N 440 -300 440 -200 {lab=mid}
N 200 -250 440 -250 {lab=mid}
N 320 -250 320 -230 {lab=mid}
N 200 -380 200 -330 {lab=VDD}
N 480 -380 480 -330 {lab=VDD}
N 60 -380 480 -380 {lab=VDD}
N 200 -170 200 -120 {lab=VSS}
N 480 -170 480 -120 {lab=VSS}
N 60 -120 480 -120 {lab=VSS}
N 320 -170 320 -120 {lab=VSS}
N 480 -270 480 -230 {lab=Y}
N 480 -250 640 -250 {lab=Y}
