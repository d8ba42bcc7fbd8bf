* bias: the chip's bias DAC for one column (bench model)
* vclamp = vdd x 2/3 from three res_high_po, 2 pF MIM; ibias 10 uA with 1 pF of line
.subckt biasdac vclamp ibias vdd vss
XRt  vdd    vclamp vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb1 vclamp vmid   vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb2 vmid   vss    vss sky130_fd_pr__res_high_po w=0.35 l=200
XCcl vclamp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Iib  vdd    ibias  DC 10u
Cline ibias vss 1p
.ends biasdac
