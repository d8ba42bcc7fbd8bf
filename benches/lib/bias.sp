* bias: bench model of the chip's bias DAC outputs for one column (not part of the IP)
*
* vclamp: vdd x 2/3 from a divider of three equal res_high_po units (one over two), so it tracks
*   vdd with one setting for all corners; each unit w=0.35 l=200 (about 170 kOhm by the kit's
*   sheet resistance), a few uA from vdd. vclamp reads 2.187 / 1.989 / 2.386 V at tt / ss_cold /
*   ff_hot in the pixel bench. Decoupled as a DAC output, by a cap_mim_m3_1 of 31.6 um x 31.6 um
*   to vss (2.02 pF, .ac at tt).
* ibias: 10 uA from vdd into the ibias pin (the DAC's current output) with 1 pF of line capacitance.
.subckt biasdac vclamp ibias vdd vss
XRt  vdd    vclamp vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb1 vclamp vmid   vss sky130_fd_pr__res_high_po w=0.35 l=200
XRb2 vmid   vss    vss sky130_fd_pr__res_high_po w=0.35 l=200
XCcl vclamp vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Iib  vdd    ibias  DC 10u
Cline ibias vss 1p
.ends biasdac
