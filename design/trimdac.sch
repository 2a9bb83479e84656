v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {trimdac : 6-bit MOS capacitor trim on the latch inputs} 0 -120 0 0 0.5 0.5 {}
T {A set bit turns its NP capacitor off and its NN capacitor on, so a higher code lowers the probability of OUTP high.} 0 -80 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI0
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=T[0]}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNI0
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=T[0]}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {driver 0.42 um, scaled with the bit} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPJ0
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNJ0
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
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MCP0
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=TP0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {1 unit(s), 0.32 fF switched each} 60 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MCN0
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
C {devices/lab_pin.sym} 220 270 0 1 {name=l21 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 180 300 0 0 {name=l22 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 220 330 0 1 {name=l23 sig_type=std_logic lab=TN0}
C {devices/lab_pin.sym} 220 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MPI1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 30 0 1 {name=l25 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l26 sig_type=std_logic lab=T[1]}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MNI1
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
C {devices/lab_pin.sym} 520 70 0 1 {name=l29 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 480 100 0 0 {name=l30 sig_type=std_logic lab=T[1]}
C {devices/lab_pin.sym} 520 130 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {driver 0.42 um, scaled with the bit} 560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPJ1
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 30 0 1 {name=l33 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNJ1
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
C {devices/lab_pin.sym} 720 70 0 1 {name=l37 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 680 100 0 0 {name=l38 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 720 130 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MCP1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 1 {name=l41 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 480 300 0 0 {name=l42 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 520 330 0 1 {name=l43 sig_type=std_logic lab=TP1}
C {devices/lab_pin.sym} 520 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {2 unit(s), 0.32 fF switched each} 560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=MCN1
W=0.42
L=0.15
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 1 {name=l45 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 680 300 0 0 {name=l46 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l47 sig_type=std_logic lab=TN1}
C {devices/lab_pin.sym} 720 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPI2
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l49 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l50 sig_type=std_logic lab=T[2]}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNI2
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=l53 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l54 sig_type=std_logic lab=T[2]}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {driver 0.84 um, scaled with the bit} 1060 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPJ2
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l57 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l58 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNJ2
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
C {devices/lab_pin.sym} 1220 70 0 1 {name=l61 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l62 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MCP2
W=0.42
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l65 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 980 300 0 0 {name=l66 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l67 sig_type=std_logic lab=TP2}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {4 unit(s), 0.32 fF switched each} 1060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MCN2
W=0.42
L=0.15
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l69 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l70 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l71 sig_type=std_logic lab=TN2}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPI3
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
C {devices/lab_pin.sym} 1520 30 0 1 {name=l73 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l74 sig_type=std_logic lab=T[3]}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MNI3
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l77 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l78 sig_type=std_logic lab=T[3]}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {driver 1.68 um, scaled with the bit} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MPJ3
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
C {devices/lab_pin.sym} 1720 30 0 1 {name=l81 sig_type=std_logic lab=TP3}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l82 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MNJ3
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
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l85 sig_type=std_logic lab=TP3}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l86 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MCP3
W=0.42
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l89 sig_type=std_logic lab=TP3}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l90 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l91 sig_type=std_logic lab=TP3}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {8 unit(s), 0.32 fF switched each} 1560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MCN3
W=0.42
L=0.15
nf=1
mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l93 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l94 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l95 sig_type=std_logic lab=TN3}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPI4
W=3.36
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
C {devices/lab_pin.sym} 2020 30 0 1 {name=l97 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l98 sig_type=std_logic lab=T[4]}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MNI4
W=3.36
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
C {devices/lab_pin.sym} 2020 70 0 1 {name=l101 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l102 sig_type=std_logic lab=T[4]}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 100 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {driver 3.36 um, scaled with the bit} 2060 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MPJ4
W=3.36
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
C {devices/lab_pin.sym} 2220 30 0 1 {name=l105 sig_type=std_logic lab=TP4}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l106 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l107 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNJ4
W=3.36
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
C {devices/lab_pin.sym} 2220 70 0 1 {name=l109 sig_type=std_logic lab=TP4}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l110 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MCP4
W=0.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l113 sig_type=std_logic lab=TP4}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l114 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l115 sig_type=std_logic lab=TP4}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {16 unit(s), 0.32 fF switched each} 2060 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MCN4
W=0.42
L=0.15
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l117 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l118 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l119 sig_type=std_logic lab=TN4}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPI5
W=6.72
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
C {devices/lab_pin.sym} 2520 30 0 1 {name=l121 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 2480 0 0 0 {name=l122 sig_type=std_logic lab=T[5]}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l123 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 0 0 1 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MNI5
W=6.72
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
C {devices/lab_pin.sym} 2520 70 0 1 {name=l125 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 2480 100 0 0 {name=l126 sig_type=std_logic lab=T[5]}
C {devices/lab_pin.sym} 2520 130 0 1 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 100 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {driver 6.72 um, scaled with the bit} 2560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=MPJ5
W=6.72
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
C {devices/lab_pin.sym} 2720 30 0 1 {name=l129 sig_type=std_logic lab=TP5}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l130 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l131 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 100 0 0 {name=MNJ5
W=6.72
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
C {devices/lab_pin.sym} 2720 70 0 1 {name=l133 sig_type=std_logic lab=TP5}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l134 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 2720 130 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 100 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MCP5
W=0.42
L=0.15
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2520 270 0 1 {name=l137 sig_type=std_logic lab=TP5}
C {devices/lab_pin.sym} 2480 300 0 0 {name=l138 sig_type=std_logic lab=NP}
C {devices/lab_pin.sym} 2520 330 0 1 {name=l139 sig_type=std_logic lab=TP5}
C {devices/lab_pin.sym} 2520 300 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {32 unit(s), 0.32 fF switched each} 2560 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 300 0 0 {name=MCN5
W=0.42
L=0.15
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l141 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l142 sig_type=std_logic lab=NN}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l143 sig_type=std_logic lab=TN5}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -40 0 0 {name=p3 lab=NP}
C {devices/iopin.sym} -400 -10 0 0 {name=p4 lab=NN}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=T[5:0]}
