v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=RD}
C {devices/iopin.sym} -600 -310 0 1 {name=p4 lab=F0}
C {devices/iopin.sym} -600 -280 0 1 {name=p5 lab=F1}
C {devices/iopin.sym} -600 -250 0 1 {name=p6 lab=F2}
C {devices/iopin.sym} -600 -220 0 1 {name=p7 lab=F3}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=Q0}
C {devices/opin.sym} -600 -160 0 0 {name=p9 lab=Q1}
C {devices/opin.sym} -600 -130 0 0 {name=p10 lab=Q2}
C {devices/opin.sym} -600 -100 0 0 {name=p11 lab=Q3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -400 0 0 0 {name=MRP W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 30 0 1 {name=l1 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} -420 0 0 0 {name=l2 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -400 150 0 0 {name=MRN W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -380 120 0 1 {name=l5 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} -420 150 0 0 {name=l6 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -380 180 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 150 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MPCA0 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MPCB0 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=MPA0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 1 {name=l17 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l18 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 120 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 150 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 150 0 0 {name=MPB0 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 180 0 1 {name=l21 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 280 150 0 0 {name=l22 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 320 120 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 150 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MNA0 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l25 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l27 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} 20 300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 300 0 0 {name=MNB0 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l29 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 280 300 0 0 {name=l30 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 320 330 0 1 {name=l31 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 320 300 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 600 0 0 {name=MDUMA0 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 570 0 1 {name=l33 sig_type=std_logic lab=F0}
C {devices/lab_pin.sym} -220 600 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 630 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 600 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MDUMB0 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l37 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 280 600 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 630 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 600 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -200 300 0 0 {name=MCA0 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 300 0 0 {name=l42 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} -180 330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -180 300 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 150 0 0 {name=MCB0 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 520 120 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 150 0 0 {name=l46 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 520 180 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 450 0 0 {name=RREF0_0 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 420 0 0 {name=l49 sig_type=std_logic lab=s0}
C {devices/lab_pin.sym} 500 480 0 0 {name=l50 sig_type=std_logic lab=r0_1}
C {devices/lab_pin.sym} 480 450 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 500 600 0 0 {name=RREF0_1 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 570 0 0 {name=l52 sig_type=std_logic lab=r0_1}
C {devices/lab_pin.sym} 500 630 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 600 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 800 0 0 {name=MQP0 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 830 0 1 {name=l55 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 280 800 0 0 {name=l56 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 320 770 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 800 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 950 0 0 {name=MQN0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 320 920 0 1 {name=l59 sig_type=std_logic lab=Q0}
C {devices/lab_pin.sym} 280 950 0 0 {name=l60 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 320 980 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 950 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 800 0 0 {name=MDP0 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l63 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l64 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 950 0 0 {name=MDN0 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 1 {name=l67 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} -20 950 0 0 {name=l68 sig_type=std_logic lab=a0}
C {devices/lab_pin.sym} 20 980 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 950 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {Bit 0: fuse side a0, reference side b0} -40 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPCA1 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l71 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l72 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MPCB1 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l75 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l76 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 150 0 0 {name=MPA1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 180 0 1 {name=l79 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 780 150 0 0 {name=l80 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 120 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 150 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 150 0 0 {name=MPB1 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l83 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l84 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MNA1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l87 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l88 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 820 330 0 1 {name=l89 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 820 300 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 300 0 0 {name=MNB1 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l91 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l92 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l93 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 600 0 0 {name=MDUMA1 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l95 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 580 600 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 630 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 600 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 600 0 0 {name=MDUMB1 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l99 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 630 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 600 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MCA1 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 300 0 0 {name=l104 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 620 330 0 1 {name=l105 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 150 0 0 {name=MCB1 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1320 120 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l108 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1320 180 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 150 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 450 0 0 {name=RREF1_0 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l111 sig_type=std_logic lab=s1}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l112 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 600 0 0 {name=RREF1_1 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 570 0 0 {name=l114 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 1300 630 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 800 0 0 {name=MQP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l117 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l118 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 950 0 0 {name=MQN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1120 920 0 1 {name=l121 sig_type=std_logic lab=Q1}
C {devices/lab_pin.sym} 1080 950 0 0 {name=l122 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1120 980 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 950 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 800 0 0 {name=MDP1 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 830 0 1 {name=l125 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l126 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 820 770 0 1 {name=l127 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 800 0 1 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 950 0 0 {name=MDN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 1 {name=l129 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 780 950 0 0 {name=l130 sig_type=std_logic lab=a1}
C {devices/lab_pin.sym} 820 980 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 950 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {Bit 1: fuse side a1, reference side b1} 760 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPCA2 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l133 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l134 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l135 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 0 0 0 {name=MPCB2 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l137 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l138 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l139 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 150 0 0 {name=MPA2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l141 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l142 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l143 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l144 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 150 0 0 {name=MPB2 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l145 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l146 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1920 120 0 1 {name=l147 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 300 0 0 {name=MNA2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l149 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l150 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l151 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 300 0 0 {name=MNB2 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 1 {name=l153 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l154 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l155 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1920 300 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 600 0 0 {name=MDUMA2 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l157 sig_type=std_logic lab=F2}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 600 0 0 {name=MDUMB2 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 570 0 1 {name=l161 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 1880 600 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 630 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 600 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MCA2 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l166 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 150 0 0 {name=MCB2 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l170 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 450 0 0 {name=RREF2_0 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 420 0 0 {name=l173 sig_type=std_logic lab=s2}
C {devices/lab_pin.sym} 2100 480 0 0 {name=l174 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 600 0 0 {name=RREF2_1 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l176 sig_type=std_logic lab=r2_1}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 800 0 0 {name=MQP2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 830 0 1 {name=l179 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1880 800 0 0 {name=l180 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1920 770 0 1 {name=l181 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 800 0 1 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 950 0 0 {name=MQN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l183 sig_type=std_logic lab=Q2}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l184 sig_type=std_logic lab=b2}
C {devices/lab_pin.sym} 1920 980 0 1 {name=l185 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 950 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 800 0 0 {name=MDP2 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l187 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l188 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l189 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 950 0 0 {name=MDN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l191 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l192 sig_type=std_logic lab=a2}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l193 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l194 sig_type=std_logic lab=VSS}
T {Bit 2: fuse side a2, reference side b2} 1560 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MPCA3 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l195 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l196 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l197 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l198 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 0 0 0 {name=MPCB3 W=16 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 30 0 1 {name=l199 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l200 sig_type=std_logic lab=rdb}
C {devices/lab_pin.sym} 2720 -30 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 0 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 150 0 0 {name=MPA3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l203 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l204 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l205 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l206 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 150 0 0 {name=MPB3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 180 0 1 {name=l207 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2680 150 0 0 {name=l208 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2720 120 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 150 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 300 0 0 {name=MNA3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l211 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l212 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l213 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 300 0 0 {name=MNB3 W=3 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 270 0 1 {name=l215 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l216 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2720 330 0 1 {name=l217 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2720 300 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 600 0 0 {name=MDUMA3 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 570 0 1 {name=l219 sig_type=std_logic lab=F3}
C {devices/lab_pin.sym} 2180 600 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 630 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 600 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 600 0 0 {name=MDUMB3 W=1.5 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 570 0 1 {name=l223 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2680 600 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 630 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 600 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 300 0 0 {name=MCA3 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l228 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 150 0 0 {name=MCB3 W=10 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2920 120 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 150 0 0 {name=l232 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2920 180 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2920 150 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 450 0 0 {name=RREF3_0 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 420 0 0 {name=l235 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 2900 480 0 0 {name=l236 sig_type=std_logic lab=r3_1}
C {devices/lab_pin.sym} 2880 450 0 0 {name=l237 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2900 600 0 0 {name=RREF3_1 L=5.66 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 570 0 0 {name=l238 sig_type=std_logic lab=r3_1}
C {devices/lab_pin.sym} 2900 630 0 0 {name=l239 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2700 800 0 0 {name=MQP3 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l241 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l242 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l243 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2700 950 0 0 {name=MQN3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2720 920 0 1 {name=l245 sig_type=std_logic lab=Q3}
C {devices/lab_pin.sym} 2680 950 0 0 {name=l246 sig_type=std_logic lab=b3}
C {devices/lab_pin.sym} 2720 980 0 1 {name=l247 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 950 0 1 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 800 0 0 {name=MDP3 W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l249 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l250 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l251 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 950 0 0 {name=MDN3 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2420 920 0 1 {name=l253 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2380 950 0 0 {name=l254 sig_type=std_logic lab=a3}
C {devices/lab_pin.sym} 2420 980 0 1 {name=l255 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 950 0 1 {name=l256 sig_type=std_logic lab=VSS}
T {Bit 3: fuse side a3, reference side b3} 2360 -120 0 0 0.4 0.4 {}
T {RD inverter} -440 -120 0 0 0.4 0.4 {}
T {Reference: 2 units of res_high_po_1p41 L=5.66, one group of resistor_array_high_po_w1p41_l5p66_g2x2x2x2_d1} -600 1150 0 0 0.3 0.3 {}
T {MDUMAk, MDUMBk: end dummies of the layout's NMOS pair row, W=1.5 L=0.5, off} -600 1180 0 0 0.3 0.3 {}
T {Generated by python -m stimblocks.trim from sizing/trim_sizes.toml. Edit the generator, not this file.} -600 -480 0 0 0.3 0.3 {}
