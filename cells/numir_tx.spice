* numir_tx.spice: NUMIR transmitter, the level above the leaves
.subckt numir_tx VDD VSS CLK DATA TEST RST_N VCON VN VP ANT
* logic
xctrl   CLK DATA TEST RST_N DQ VDD VSS numir_ctrl

* analog chain
xbias   VDD VSS NBIAS PBIAS numir_bias
ximpgen CLK DQ VN VP IMP VDD VSS numir_impgen
xshaper IMP VCON SH VDD VSS NBIAS PBIAS numir_shaper
xdriver SH ANT VDD VSS NBIAS PBIAS numir_driver

* wire loads, floorplan estimate
xw_clk CLK VSS cparasitic c=4f
xw_dq  DQ  VSS cparasitic c=4f
xw_imp IMP VSS cparasitic c=2f
xw_sh  SH  VSS cparasitic c=2f
.ends numir_tx
