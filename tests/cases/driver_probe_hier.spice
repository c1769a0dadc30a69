* ----------------------------------------------------------------------------
* driver_probe_hier.spice    driver netlist shape as xschem writes it
* ----------------------------------------------------------------------------

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
*.PININFO VDD:B VSS:B IIN:I VIN:I IBIAS:I WR:I EN:I OUT:O
x1 VDD VSS inp inn amp IBIAS ota
XM1 vd gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=44 nf=8 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMSMEM amp wr_mem gate VSS sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=0.84 nf=1 mult=1 m=1
XCC1 amp vd sky130_fd_pr__cap_mim_m3_1 W=7.07 L=7.07 MF=1 m=1
.ends

.subckt ota VDD VSS INP INN OUT IBIAS
XMOUT OUT vcn fold2 VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 mult=1 m=1
.ends
