v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {comparator : preamplifier, latch, trim DAC and clock buffer} 0 -120 0 0 0.5 0.5 {}
T {Pin CLK is inverted here, so the comparator resets while CLK is high and evaluates while it is low.} 0 -80 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=CK}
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {comparator clock buffer, inverting} 60 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 50 0 0 {name=CW1
m=1
value=5f}
C {devices/lab_pin.sym} 200 20 0 0 {name=l9 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 200 80 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {wire load estimate} 220 40 0 0 0.2 0.2 {}
C {preamp.sym} 500 0 0 0 {name=x1}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l13 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 420 20 0 0 {name=l14 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 40 0 0 {name=l15 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 580 -40 0 1 {name=l16 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 580 -20 0 1 {name=l17 sig_type=std_logic lab=PN}
C {latch.sym} 900 0 0 0 {name=x2}
C {devices/lab_pin.sym} 820 -40 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 -20 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=CK}
C {devices/lab_pin.sym} 820 20 0 0 {name=l21 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 820 40 0 0 {name=l22 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 980 -40 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 980 -20 0 1 {name=l24 sig_type=std_logic lab=OUTN}
C {trimdac.sym} 700 300 0 0 {name=x3}
C {devices/lab_pin.sym} 620 260 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 280 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l27 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 620 320 0 0 {name=l28 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 620 340 0 0 {name=l29 sig_type=std_logic lab=T[5:0]}
C {devices/capa.sym} 1200 300 0 0 {name=CW2
m=1
value=3f}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l30 sig_type=std_logic lab=PP}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {wire load estimate} 1220 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 300 0 0 {name=CW3
m=1
value=3f}
C {devices/lab_pin.sym} 1350 270 0 0 {name=l32 sig_type=std_logic lab=PN}
C {devices/lab_pin.sym} 1350 330 0 0 {name=l33 sig_type=std_logic lab=VSS}
T {wire load estimate} 1370 290 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=INN}
C {devices/ipin.sym} -400 50 0 0 {name=p6 lab=T[5:0]}
C {devices/opin.sym} -400 80 0 0 {name=p7 lab=OUTP}
C {devices/opin.sym} -400 110 0 0 {name=p8 lab=OUTN}
