* ----------------------------------------------------------------------------
* driver_probe_flat.spice    driver netlist shape as extraction writes it
* ----------------------------------------------------------------------------

.subckt driver VDD VSS IIN VIN IBIAS WR EN OUT
X0 amp x1_vcn x1_fold2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=1
X1 x1_fold1 x1_vcp amp VDD sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=1
X2 amp wr_mem gate VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=0.84 l=0.5
X3 vd gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2 pd=9 as=2 ps=9 w=44 l=0.5
X4 amp vd sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
C0 amp VSS 1.2f
.ends
