v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {bootstrap.sym : bootstrapped sampling switch} -100 -120 0 0 0.2 0.2 {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 80 50 100 50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VDD dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VSS dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=SAMPLE dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=VIN dir=in}
B 5 97.5 47.5 102.5 52.5 {name=VOUT dir=out}
T {VDD} -75 -57 0 0 0.2 0.2 {}
T {VSS} -75 -27 0 0 0.2 0.2 {}
T {SAMPLE} -75 13 0 0 0.2 0.2 {}
T {VIN} -75 43 0 0 0.2 0.2 {}
T {VOUT} 75 43 0 1 0.2 0.2 {}
T {@name} -80 85 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
