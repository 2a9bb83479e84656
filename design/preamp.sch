v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {preamp : dynamic integrating preamplifier} 0 -120 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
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
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {clock input buffer} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l9 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN2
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
C {devices/lab_pin.sym} 220 70 0 1 {name=l13 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 180 100 0 0 {name=l14 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 220 130 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drives tail and reset gates, 12 fF} 260 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 50 0 0 {name=CW1
m=1
value=2f}
C {devices/lab_pin.sym} 400 20 0 0 {name=l17 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 400 80 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire load estimate} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MR1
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {reset to VDD within 0.3 ns} 660 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MR2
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
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 0 0 0 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 0 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=M1
W=16
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l27 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 580 150 0 0 {name=l28 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 620 180 0 1 {name=l29 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 620 150 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {W/L 16/0.3 LVT: I/gm near 50 mV at 0.8 V common mode, ss cold} 660 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 150 0 0 {name=M2
W=16
L=0.3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l31 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 150 0 0 {name=l32 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 920 180 0 1 {name=l33 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 920 150 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MT
W=1.5
L=0.5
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
C {devices/lab_pin.sym} 770 270 0 1 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 730 300 0 0 {name=l36 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 770 330 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 770 300 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {1.5/0.5: sets the integration current and the trim step spread} 810 320 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -70 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -40 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -10 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -400 20 0 0 {name=p5 lab=INN}
C {devices/opin.sym} -400 50 0 0 {name=p6 lab=OUTP}
C {devices/opin.sym} -400 80 0 0 {name=p7 lab=OUTN}
