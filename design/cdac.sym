v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {cdac.sym : split-switched capacitor DAC} -130 -250 0 0 0.25 0.25 {}
L 4 -130 -220 130 -220 {}
L 4 130 -220 130 220 {}
L 4 130 220 -130 220 {}
L 4 -130 220 -130 -220 {}
L 4 -150 -180 -130 -180 {}
L 4 -150 -150 -130 -150 {}
L 4 -150 -120 -130 -120 {}
L 4 130 -180 150 -180 {}
L 4 130 -150 150 -150 {}
L 4 -150 60 -130 60 {}
L 4 -150 90 -130 90 {}
L 4 -150 120 -130 120 {}
B 5 -152.5 -182.5 -147.5 -177.5 {name=VDD dir=inout}
B 5 -152.5 -152.5 -147.5 -147.5 {name=VSS dir=inout}
B 5 -152.5 -122.5 -147.5 -117.5 {name=VREF dir=inout}
B 5 147.5 -182.5 152.5 -177.5 {name=TOPP dir=inout}
B 5 147.5 -152.5 152.5 -147.5 {name=TOPN dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=UP[8:0] dir=in}
B 5 -152.5 87.5 -147.5 92.5 {name=DN[8:0] dir=in}
B 5 -152.5 117.5 -147.5 122.5 {name=SHORT dir=in}
T {VDD} -125 -187 0 0 0.2 0.2 {}
T {VSS} -125 -157 0 0 0.2 0.2 {}
T {VREF} -125 -127 0 0 0.2 0.2 {}
T {TOPP} 125 -187 0 1 0.2 0.2 {}
T {TOPN} 125 -157 0 1 0.2 0.2 {}
T {UP[8:0]} -125 53 0 0 0.2 0.2 {}
T {DN[8:0]} -125 83 0 0 0.2 0.2 {}
T {SHORT} -125 113 0 0 0.2 0.2 {}
T {@name} -130 225 0 0 0.2 0.2 {}
T {@symname} -30 -10 0 0 0.25 0.25 {}
