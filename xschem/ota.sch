v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -200 160 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=IBIAS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 200 0 0 {name=MTAIL_1
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 170 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=MTAIL_2
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 230 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 220 170 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 220 200 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=MTAIL_3
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 230 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 380 200 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 420 170 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MTAIL_4
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 580 200 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 620 170 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 620 200 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 200 0 0 {name=MINP
W=13.125
L=4
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 230 0 1 {name=l17 lab=fold1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l18 lab=INP}
C {devices/lab_pin.sym} 820 170 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 820 200 0 1 {name=l20 lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 200 0 0 {name=MINN
W=13.125
L=4
nf=3
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l21 lab=fold2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l22 lab=INN}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l24 lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 360 0 0 {name=MSINK1_1
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 330 0 1 {name=l25 lab=fold1}
C {devices/lab_pin.sym} -20 360 0 0 {name=l26 lab=IBIAS}
C {devices/lab_pin.sym} 20 390 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 360 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 360 0 0 {name=MSINK1_2
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 330 0 1 {name=l29 lab=fold1}
C {devices/lab_pin.sym} 180 360 0 0 {name=l30 lab=IBIAS}
C {devices/lab_pin.sym} 220 390 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 220 360 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 360 0 0 {name=MSINK1_3
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 330 0 1 {name=l33 lab=fold1}
C {devices/lab_pin.sym} 380 360 0 0 {name=l34 lab=IBIAS}
C {devices/lab_pin.sym} 420 390 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 360 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 360 0 0 {name=MSINK1_4
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 330 0 1 {name=l37 lab=fold1}
C {devices/lab_pin.sym} 580 360 0 0 {name=l38 lab=IBIAS}
C {devices/lab_pin.sym} 620 390 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 360 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 360 0 0 {name=MCN1
W=3.175
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 330 0 1 {name=l41 lab=mird}
C {devices/lab_pin.sym} 780 360 0 0 {name=l42 lab=vcn}
C {devices/lab_pin.sym} 820 390 0 1 {name=l43 lab=fold1}
C {devices/lab_pin.sym} 820 360 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 360 0 0 {name=MCP1
W=2.625
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 390 0 1 {name=l45 lab=mird}
C {devices/lab_pin.sym} 980 360 0 0 {name=l46 lab=vcp}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l47 lab=mirs1}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 520 0 0 {name=MTOP1
W=2.89
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 550 0 1 {name=l49 lab=mirs1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 lab=mird}
C {devices/lab_pin.sym} 20 490 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 520 0 0 {name=MSINK2_1
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 490 0 1 {name=l53 lab=fold2}
C {devices/lab_pin.sym} 180 520 0 0 {name=l54 lab=IBIAS}
C {devices/lab_pin.sym} 220 550 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 220 520 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 520 0 0 {name=MSINK2_2
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 490 0 1 {name=l57 lab=fold2}
C {devices/lab_pin.sym} 380 520 0 0 {name=l58 lab=IBIAS}
C {devices/lab_pin.sym} 420 550 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 420 520 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 520 0 0 {name=MSINK2_3
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 490 0 1 {name=l61 lab=fold2}
C {devices/lab_pin.sym} 580 520 0 0 {name=l62 lab=IBIAS}
C {devices/lab_pin.sym} 620 550 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 620 520 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 520 0 0 {name=MSINK2_4
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 490 0 1 {name=l65 lab=fold2}
C {devices/lab_pin.sym} 780 520 0 0 {name=l66 lab=IBIAS}
C {devices/lab_pin.sym} 820 550 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 520 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 520 0 0 {name=MCN2
W=3.175
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l69 lab=OUT}
C {devices/lab_pin.sym} 980 520 0 0 {name=l70 lab=vcn}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l71 lab=fold2}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 680 0 0 {name=MCP2
W=2.625
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 710 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} -20 680 0 0 {name=l74 lab=vcp}
C {devices/lab_pin.sym} 20 650 0 1 {name=l75 lab=mirs2}
C {devices/lab_pin.sym} 20 680 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 680 0 0 {name=MTOP2
W=2.89
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 710 0 1 {name=l77 lab=mirs2}
C {devices/lab_pin.sym} 180 680 0 0 {name=l78 lab=mird}
C {devices/lab_pin.sym} 220 650 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 220 680 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 680 0 0 {name=MBN
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 650 0 1 {name=l81 lab=IBIAS}
C {devices/lab_pin.sym} 380 680 0 0 {name=l82 lab=IBIAS}
C {devices/lab_pin.sym} 420 710 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 420 680 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 680 0 0 {name=MBNP
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 650 0 1 {name=l85 lab=vbp}
C {devices/lab_pin.sym} 580 680 0 0 {name=l86 lab=IBIAS}
C {devices/lab_pin.sym} 620 710 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 620 680 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 680 0 0 {name=MBNC
W=1
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 650 0 1 {name=l89 lab=vcp}
C {devices/lab_pin.sym} 780 680 0 0 {name=l90 lab=IBIAS}
C {devices/lab_pin.sym} 820 710 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 820 680 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 680 0 0 {name=MBP
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 710 0 1 {name=l93 lab=vbp}
C {devices/lab_pin.sym} 980 680 0 0 {name=l94 lab=vbp}
C {devices/lab_pin.sym} 1020 650 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1020 680 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 840 0 0 {name=MBPN
W=1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 870 0 1 {name=l97 lab=vcn}
C {devices/lab_pin.sym} -20 840 0 0 {name=l98 lab=vbp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 20 840 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 840 0 0 {name=MVCN1
W=0.42
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 810 0 1 {name=l101 lab=vcn}
C {devices/lab_pin.sym} 180 840 0 0 {name=l102 lab=vcn}
C {devices/lab_pin.sym} 220 870 0 1 {name=l103 lab=vcn1}
C {devices/lab_pin.sym} 220 840 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 840 0 0 {name=MVCN2
W=0.42
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 810 0 1 {name=l105 lab=vcn1}
C {devices/lab_pin.sym} 380 840 0 0 {name=l106 lab=vcn}
C {devices/lab_pin.sym} 420 870 0 1 {name=l107 lab=vcn2}
C {devices/lab_pin.sym} 420 840 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 840 0 0 {name=MVCN3
W=0.42
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 620 810 0 1 {name=l109 lab=vcn2}
C {devices/lab_pin.sym} 580 840 0 0 {name=l110 lab=vcn}
C {devices/lab_pin.sym} 620 870 0 1 {name=l111 lab=vcn3}
C {devices/lab_pin.sym} 620 840 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 840 0 0 {name=MVCN4
W=0.42
L=8
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 820 810 0 1 {name=l113 lab=vcn3}
C {devices/lab_pin.sym} 780 840 0 0 {name=l114 lab=vcn}
C {devices/lab_pin.sym} 820 870 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 820 840 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 840 0 0 {name=MVCP1
W=0.42
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l117 lab=vcp1}
C {devices/lab_pin.sym} 980 840 0 0 {name=l118 lab=vcp}
C {devices/lab_pin.sym} 1020 810 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1020 840 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MVCP2
W=0.42
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l121 lab=vcp2}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=vcp}
C {devices/lab_pin.sym} 20 970 0 1 {name=l123 lab=vcp1}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1000 0 0 {name=MVCP3
W=0.42
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l125 lab=vcp3}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l126 lab=vcp}
C {devices/lab_pin.sym} 220 970 0 1 {name=l127 lab=vcp2}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MVCP4
W=0.42
L=8
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l129 lab=vcp}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l130 lab=vcp}
C {devices/lab_pin.sym} 420 970 0 1 {name=l131 lab=vcp3}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l132 lab=VDD}
T {Generated by python -m stimlayout.sizing sizes from sizing/sizes.toml. Edit the generator, not this file.} -200 -80 0 0 0.3 0.3 {}
