* cdac capacitors as the schematic netlist gives them, drivers left out
.subckt cdac VDD VSS VREF TOPP TOPN UP[8] UP[7] UP[6] UP[5] UP[4] UP[3] UP[2] UP[1] UP[0] DN[8] DN[7] DN[6] DN[5] DN[4] DN[3]
+ DN[2] DN[1] DN[0] SHORT
XCPA8 TOPP bpa8 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=128 m=128 mult=128
XCNB8 TOPN bnb8 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=128 m=128 mult=128
XCPB8 TOPP bpb8 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=128 m=128 mult=128
XCNA8 TOPN bna8 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=128 m=128 mult=128
XCPA7 TOPP bpa7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=64 m=64 mult=64
XCNB7 TOPN bnb7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=64 m=64 mult=64
XCPB7 TOPP bpb7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=64 m=64 mult=64
XCNA7 TOPN bna7 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=64 m=64 mult=64
XCPA6 TOPP bpa6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=32 m=32 mult=32
XCNB6 TOPN bnb6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=32 m=32 mult=32
XCPB6 TOPP bpb6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=32 m=32 mult=32
XCNA6 TOPN bna6 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=32 m=32 mult=32
XCPA5 TOPP bpa5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=16 m=16 mult=16
XCNB5 TOPN bnb5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=16 m=16 mult=16
XCPB5 TOPP bpb5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=16 m=16 mult=16
XCNA5 TOPN bna5 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=16 m=16 mult=16
XCPA4 TOPP bpa4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=8 m=8 mult=8
XCNB4 TOPN bnb4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=8 m=8 mult=8
XCPB4 TOPP bpb4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=8 m=8 mult=8
XCNA4 TOPN bna4 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=8 m=8 mult=8
XCPA3 TOPP bpa3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=4 m=4 mult=4
XCNB3 TOPN bnb3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=4 m=4 mult=4
XCPB3 TOPP bpb3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=4 m=4 mult=4
XCNA3 TOPN bna3 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=4 m=4 mult=4
XCPA2 TOPP bpa2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=2 m=2 mult=2
XCNB2 TOPN bnb2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=2 m=2 mult=2
XCPB2 TOPP bpb2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=2 m=2 mult=2
XCNA2 TOPN bna2 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=2 m=2 mult=2
XCPA1 TOPP bpa1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCNB1 TOPN bnb1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCPB1 TOPP bpb1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCNA1 TOPN bna1 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCPL TOPP bpl sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCPD TOPP VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCNL TOPN bnl sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCND TOPN VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1 mult=1
XCDECAP VREF VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=14 m=14 mult=14
.ends
