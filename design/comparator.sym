v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VDD dir=inout}
L 7 -80 -50 -60 -50 {}
T {VDD} -55 -55 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
L 7 -80 -30 -60 -30 {}
T {VSS} -55 -35 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=CLK dir=in}
L 7 -80 -10 -60 -10 {}
T {CLK} -55 -15 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=INP dir=in}
L 7 -80 10 -60 10 {}
T {INP} -55 5 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
L 7 -80 30 -60 30 {}
T {INN} -55 25 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=T[5:0] dir=in}
L 7 -80 50 -60 50 {}
T {T[5:0]} -55 45 0 0 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=OUTP dir=out}
L 7 80 -50 60 -50 {}
T {OUTP} 55 -55 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=OUTN dir=out}
L 7 80 -30 60 -30 {}
T {OUTN} 55 -35 0 1 0.2 0.2 {}
T {@symname} 0 -90 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 75 0 0 0.25 0.25 {hcenter=true}
