v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -600 -370 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -600 -340 0 0 {name=p3 lab=IIN}
C {devices/ipin.sym} -600 -310 0 0 {name=p4 lab=VIN}
C {devices/ipin.sym} -600 -280 0 0 {name=p5 lab=IBIAS}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=WR}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=EN}
C {devices/opin.sym} -600 -190 0 0 {name=p8 lab=OUT}
C {ota.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 0 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -80 40 0 0 {name=l4 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -80 60 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 80 20 0 1 {name=l6 sig_type=std_logic lab=amp}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=M1 W=44 L=0.5 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l7 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l8 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 420 330 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=M2 W=80 L=0.5 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=l11 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 380 100 0 0 {name=l12 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 420 130 0 1 {name=l13 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 420 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 100 0 0 {name=CMEM1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 70 0 0 {name=l15 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1600 130 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=CMEM2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l17 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 100 0 0 {name=CMEM3 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 70 0 0 {name=l19 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1800 130 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 100 0 0 {name=CMEM4 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l21 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=CMEM5 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l23 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 100 0 0 {name=CMEM6 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l25 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 100 0 0 {name=CMEM7 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l27 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 100 0 0 {name=CMEM8 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 70 0 0 {name=l29 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=CMEM9 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l31 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 100 0 0 {name=CMEM10 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l33 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 250 0 0 {name=CMEM11 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 220 0 0 {name=l35 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1600 280 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 250 0 0 {name=CMEM12 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 220 0 0 {name=l37 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1700 280 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 250 0 0 {name=CMEM13 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 220 0 0 {name=l39 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1800 280 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 250 0 0 {name=CMEM14 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l41 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 250 0 0 {name=CMEM15 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 220 0 0 {name=l43 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 250 0 0 {name=CMEM16 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 220 0 0 {name=l45 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2100 280 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 250 0 0 {name=CMEM17 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 220 0 0 {name=l47 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2200 280 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 250 0 0 {name=CMEM18 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 220 0 0 {name=l49 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2300 280 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 250 0 0 {name=CMEM19 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 220 0 0 {name=l51 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2400 280 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 250 0 0 {name=CMEM20 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 220 0 0 {name=l53 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2500 280 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 500 0 0 {name=RLEAD1 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l55 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 1600 530 0 0 {name=l56 sig_type=std_logic lab=lead1}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 500 0 0 {name=RLEAD2 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1700 470 0 0 {name=l58 sig_type=std_logic lab=lead1}
C {devices/lab_pin.sym} 1700 530 0 0 {name=l59 sig_type=std_logic lab=lead2}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 500 0 0 {name=RLEAD3 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 470 0 0 {name=l61 sig_type=std_logic lab=lead2}
C {devices/lab_pin.sym} 1800 530 0 0 {name=l62 sig_type=std_logic lab=lead3}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 500 0 0 {name=RLEAD4 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 470 0 0 {name=l64 sig_type=std_logic lab=lead3}
C {devices/lab_pin.sym} 1900 530 0 0 {name=l65 sig_type=std_logic lab=lead4}
C {devices/lab_pin.sym} 1880 500 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 500 0 0 {name=RLEAD5 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2000 470 0 0 {name=l67 sig_type=std_logic lab=lead4}
C {devices/lab_pin.sym} 2000 530 0 0 {name=l68 sig_type=std_logic lab=lead5}
C {devices/lab_pin.sym} 1980 500 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 500 0 0 {name=RLEAD6 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 470 0 0 {name=l70 sig_type=std_logic lab=lead5}
C {devices/lab_pin.sym} 2100 530 0 0 {name=l71 sig_type=std_logic lab=lead6}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2200 500 0 0 {name=RLEAD7 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 470 0 0 {name=l73 sig_type=std_logic lab=lead6}
C {devices/lab_pin.sym} 2200 530 0 0 {name=l74 sig_type=std_logic lab=lead7}
C {devices/lab_pin.sym} 2180 500 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 500 0 0 {name=RLEAD8 L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2300 470 0 0 {name=l76 sig_type=std_logic lab=lead7}
C {devices/lab_pin.sym} 2300 530 0 0 {name=l77 sig_type=std_logic lab=mem}
C {devices/lab_pin.sym} 2280 500 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=MSCA W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l79 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l80 sig_type=std_logic lab=en_a}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l81 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 1420 300 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 100 0 0 {name=MSCAP W=1.68 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 1 {name=l83 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l84 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1420 70 0 1 {name=l85 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 1420 100 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MSCW W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 470 0 1 {name=l87 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l88 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 1420 530 0 1 {name=l89 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 1420 500 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1100 0 0 {name=CACT1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l91 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1100 0 0 {name=CACT2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l93 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1100 0 0 {name=CACT3 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1070 0 0 {name=l95 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 1800 1130 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1100 0 0 {name=CACT4 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1070 0 0 {name=l97 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 1900 1130 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1100 0 0 {name=CACT5 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 1070 0 0 {name=l99 sig_type=std_logic lab=cact}
C {devices/lab_pin.sym} 2000 1130 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1700 0 0 {name=CTIE1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2700 1670 0 0 {name=l101 sig_type=std_logic lab=mem_tie}
C {devices/lab_pin.sym} 2700 1730 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1700 0 0 {name=CTIE2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1670 0 0 {name=l103 sig_type=std_logic lab=mem_tie}
C {devices/lab_pin.sym} 2800 1730 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 1700 0 0 {name=CTIE3 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2900 1670 0 0 {name=l105 sig_type=std_logic lab=mem_tie}
C {devices/lab_pin.sym} 2900 1730 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 100 0 0 {name=CC1 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 70 0 0 {name=l107 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 3800 130 0 0 {name=l108 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3900 100 0 0 {name=CC2 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3900 70 0 0 {name=l109 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 3900 130 0 0 {name=l110 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 100 0 0 {name=CC3 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 70 0 0 {name=l111 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4000 130 0 0 {name=l112 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4100 100 0 0 {name=CC4 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4100 70 0 0 {name=l113 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4100 130 0 0 {name=l114 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 100 0 0 {name=CC5 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4200 70 0 0 {name=l115 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4200 130 0 0 {name=l116 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4300 100 0 0 {name=CC6 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4300 70 0 0 {name=l117 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4300 130 0 0 {name=l118 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4400 100 0 0 {name=CC7 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 70 0 0 {name=l119 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4400 130 0 0 {name=l120 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4500 100 0 0 {name=CC8 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4500 70 0 0 {name=l121 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4500 130 0 0 {name=l122 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4600 100 0 0 {name=CC9 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4600 70 0 0 {name=l123 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4600 130 0 0 {name=l124 sig_type=std_logic lab=vd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4700 100 0 0 {name=CC10 model=cap_mim_m3_1 W=7.07 L=7.07 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4700 70 0 0 {name=l125 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 4700 130 0 0 {name=l126 sig_type=std_logic lab=vd}
T {Lead resistor, 8 x res_xhigh_po_0p35 L=10, gate to Cmem} 1580 420 0 0 0.4 0.4 {}
T {Active-loop capacitor on amp} 1580 1020 0 0 0.4 0.4 {}
T {Cc (Miller, VD to OTA output)} 3780 20 0 0 0.4 0.4 {}
T {Tie capacitor on mem_tie} 2680 1620 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 100 0 0 {name=MSAMP W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=l127 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 580 100 0 0 {name=l128 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 620 130 0 1 {name=l129 sig_type=std_logic lab=mem_tie}
C {devices/lab_pin.sym} 620 100 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MSMEM W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=l131 sig_type=std_logic lab=mem_tie}
C {devices/lab_pin.sym} 780 100 0 0 {name=l132 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 820 130 0 1 {name=l133 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 100 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MSTIE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l135 sig_type=std_logic lab=mem_tie}
C {devices/lab_pin.sym} 580 300 0 0 {name=l136 sig_type=std_logic lab=wr_dum}
C {devices/lab_pin.sym} 620 330 0 1 {name=l137 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 620 300 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MSDUM W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l139 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 780 300 0 0 {name=l140 sig_type=std_logic lab=wr_dum}
C {devices/lab_pin.sym} 820 330 0 1 {name=l141 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 820 300 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=MSIIN W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l143 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 980 100 0 0 {name=l144 sig_type=std_logic lab=wr_iin}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l145 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MSSP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l147 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l148 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 20 330 0 1 {name=l149 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 300 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 450 0 0 {name=MSSN W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l151 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} -20 450 0 0 {name=l152 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 20 480 0 1 {name=l153 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 450 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MSAP W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l155 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 180 300 0 0 {name=l156 sig_type=std_logic lab=wr_act}
C {devices/lab_pin.sym} 220 330 0 1 {name=l157 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 300 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 450 0 0 {name=MSAN W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 1 {name=l159 sig_type=std_logic lab=vd}
C {devices/lab_pin.sym} 180 450 0 0 {name=l160 sig_type=std_logic lab=wr_act}
C {devices/lab_pin.sym} 220 480 0 1 {name=l161 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 220 450 0 1 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 300 0 0 {name=MSACN W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l163 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 980 300 0 0 {name=l164 sig_type=std_logic lab=en_a}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l165 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MSACP W=1.68 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l167 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l168 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l169 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l170 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MSOFF W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l171 sig_type=std_logic lab=casc}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l172 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l173 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MW1P W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 730 0 1 {name=l175 sig_type=std_logic lab=wr_b}
C {devices/lab_pin.sym} -20 700 0 0 {name=l176 sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 20 670 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l178 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MW1N W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l179 sig_type=std_logic lab=wr_b}
C {devices/lab_pin.sym} -20 800 0 0 {name=l180 sig_type=std_logic lab=WR}
C {devices/lab_pin.sym} 20 830 0 1 {name=l181 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 800 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 700 0 0 {name=MW2P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 730 0 1 {name=l183 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 180 700 0 0 {name=l184 sig_type=std_logic lab=wr_b}
C {devices/lab_pin.sym} 220 670 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 700 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 800 0 0 {name=MW2N W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l187 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 180 800 0 0 {name=l188 sig_type=std_logic lab=wr_b}
C {devices/lab_pin.sym} 220 830 0 1 {name=l189 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 800 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 700 0 0 {name=MW3P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 1 {name=l191 sig_type=std_logic lab=wr_dum}
C {devices/lab_pin.sym} 380 700 0 0 {name=l192 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 420 670 0 1 {name=l193 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 700 0 1 {name=l194 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=MW3N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l195 sig_type=std_logic lab=wr_dum}
C {devices/lab_pin.sym} 380 800 0 0 {name=l196 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 420 830 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 800 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 700 0 0 {name=MD1P W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 730 0 1 {name=l199 sig_type=std_logic lab=wr_d1}
C {devices/lab_pin.sym} 580 700 0 0 {name=l200 sig_type=std_logic lab=wr_b}
C {devices/lab_pin.sym} 620 670 0 1 {name=l201 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 700 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 800 0 0 {name=MD1N W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 1 {name=l203 sig_type=std_logic lab=wr_d1}
C {devices/lab_pin.sym} 580 800 0 0 {name=l204 sig_type=std_logic lab=wr_b}
C {devices/lab_pin.sym} 620 830 0 1 {name=l205 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 700 0 0 {name=MD2P W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 730 0 1 {name=l207 sig_type=std_logic lab=wr_d2}
C {devices/lab_pin.sym} 780 700 0 0 {name=l208 sig_type=std_logic lab=wr_d1}
C {devices/lab_pin.sym} 820 670 0 1 {name=l209 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 700 0 1 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 800 0 0 {name=MD2N W=0.42 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l211 sig_type=std_logic lab=wr_d2}
C {devices/lab_pin.sym} 780 800 0 0 {name=l212 sig_type=std_logic lab=wr_d1}
C {devices/lab_pin.sym} 820 830 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 800 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 700 0 0 {name=MD3P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l215 sig_type=std_logic lab=wr_iin}
C {devices/lab_pin.sym} 980 700 0 0 {name=l216 sig_type=std_logic lab=wr_d2}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 800 0 0 {name=MD3N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 1 {name=l219 sig_type=std_logic lab=wr_iin}
C {devices/lab_pin.sym} 980 800 0 0 {name=l220 sig_type=std_logic lab=wr_d2}
C {devices/lab_pin.sym} 1020 830 0 1 {name=l221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 800 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 950 0 0 {name=MDC1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 920 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 950 0 0 {name=l224 sig_type=std_logic lab=wr_d1}
C {devices/lab_pin.sym} 620 980 0 1 {name=l225 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 950 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 950 0 0 {name=MDC2 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 1 {name=l227 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 950 0 0 {name=l228 sig_type=std_logic lab=wr_d2}
C {devices/lab_pin.sym} 820 980 0 1 {name=l229 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 950 0 1 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 700 0 0 {name=ME1P W=1.68 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l231 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l232 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l234 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 800 0 0 {name=ME1N W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l235 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l236 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l237 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 700 0 0 {name=ME2P W=1.68 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 730 0 1 {name=l239 sig_type=std_logic lab=en_a}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l240 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1420 670 0 1 {name=l241 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 700 0 1 {name=l242 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 800 0 0 {name=ME2N W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l243 sig_type=std_logic lab=en_a}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l244 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l245 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l246 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 700 0 0 {name=MS1P W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l247 sig_type=std_logic lab=wr_act}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l248 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l249 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l250 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 800 0 0 {name=MS1N W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 1 {name=l251 sig_type=std_logic lab=wr_act}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l252 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 1620 830 0 1 {name=l253 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1100 0 0 {name=MHP1 W=1.68 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l255 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l256 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l257 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l258 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1250 0 0 {name=MHP2 W=1.68 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 20 1280 0 1 {name=l259 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l260 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l261 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l262 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1100 0 0 {name=MHN1 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1070 0 1 {name=l263 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 180 1100 0 0 {name=l264 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 220 1130 0 1 {name=l265 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 1 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1250 0 0 {name=MHN2 W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 220 1220 0 1 {name=l267 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 180 1250 0 0 {name=l268 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 220 1280 0 1 {name=l269 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 1250 0 1 {name=l270 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1100 0 0 {name=MSHOLD W=0.84 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 1 {name=l271 sig_type=std_logic lab=amp}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l272 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 420 1130 0 1 {name=l273 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 420 1100 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1100 0 0 {name=MCLAMP W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l275 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l276 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l277 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l278 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1250 0 0 {name=MCLW W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l279 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l280 sig_type=std_logic lab=wr_mem}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l281 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1250 0 0 {name=MCLE W=0.42 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 1 {name=l283 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l284 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 1280 0 1 {name=l285 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l286 sig_type=std_logic lab=VSS}
T {OTA} -60 -80 0 0 0.4 0.4 {}
T {M1, M2} 380 20 0 0 0.4 0.4 {}
T {Cmem T-switch and dummy} 560 20 0 0 0.4 0.4 {}
T {DAC switch} 960 20 0 0 0.4 0.4 {}
T {input swap} -40 230 0 0 0.4 0.4 {}
T {M2 gate switches} 960 230 0 0 0.4 0.4 {}
T {WR controls: Cmem switch first, DAC switch after the delay} -40 620 0 0 0.4 0.4 {}
T {EN controls} 1160 620 0 0 0.4 0.4 {}
T {Hold clamp of amp} -40 1020 0 0 0.4 0.4 {}
T {Cmem} 1580 20 0 0 0.4 0.4 {}
T {Generated by python -m stimlayout.driver_schematic from sizing/sizes.toml. Edit the generator, not this file.} -600 -480 0 0 0.3 0.3 {}
