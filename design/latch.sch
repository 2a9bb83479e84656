v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {latch : PMOS-input StrongARM latch with NOR SR latch} 0 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail and reset clock} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MT
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -120 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 -150 0 0 {name=l10 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 420 -180 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {tail switch, 4 um for 2.3 ns at ss cold} 460 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {input pair on the falling preamp outputs} 360 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l17 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 180 0 1 {name=l21 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 280 150 0 0 {name=l22 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 320 120 0 1 {name=l23 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 320 150 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {cross-coupled pair} 360 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 150 0 0 {name=M4
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 180 0 1 {name=l25 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 480 150 0 0 {name=l26 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 520 120 0 1 {name=l27 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 520 150 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M5
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 320 330 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M6
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l33 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 520 330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 300 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MR1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l37 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 680 300 0 0 {name=l38 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {reset to VSS} 760 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MR2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 870 270 0 1 {name=l41 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 830 300 0 0 {name=l42 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 870 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 870 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MR3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l45 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 980 300 0 0 {name=l46 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 300 0 0 {name=MR4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1170 270 0 1 {name=l49 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 1130 300 0 0 {name=l50 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 1170 330 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1170 300 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 700 100 0 0 {name=CW1
m=1
value=1f}
C {devices/lab_pin.sym} 700 70 0 0 {name=l53 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 700 130 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {wire load estimate} 720 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 850 100 0 0 {name=CW2
m=1
value=1f}
C {devices/lab_pin.sym} 850 70 0 0 {name=l55 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 850 130 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {wire load estimate} 870 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MS1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l57 sig_type=std_logic lab=MOUTP}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {NOR gate, drives the capture flip-flop} 1460 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 150 0 0 {name=MS2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 180 0 1 {name=l61 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l62 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1420 120 0 1 {name=l63 sig_type=std_logic lab=MOUTP}
C {devices/lab_pin.sym} 1420 150 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MS3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l66 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 300 0 0 {name=MS4
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1570 270 0 1 {name=l69 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1530 300 0 0 {name=l70 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1570 330 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1570 300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 0 0 0 {name=MS5
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 30 0 1 {name=l73 sig_type=std_logic lab=MOUTN}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l74 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1770 -30 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1770 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1750 150 0 0 {name=MS6
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 180 0 1 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1730 150 0 0 {name=l78 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1770 120 0 1 {name=l79 sig_type=std_logic lab=MOUTN}
C {devices/lab_pin.sym} 1770 150 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=MS7
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 1 {name=l81 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l82 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 1770 330 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1770 300 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=MS8
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l85 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l86 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 50 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 80 0 0 {name=p7 lab=OUTN}
