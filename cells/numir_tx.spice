* ----------------------------------------------------------------------------------------------------------
* numir_tx.spice: NUMIR transmitter, the levels above the leaves
* ----------------------------------------------------------------------------------------------------------

* supply decoupling: 20 pF, and 40 pF through 6.5 ohm to damp the bond wires
.subckt numir_decap VDD VSS
xdec1 VDD VSS  cap_cmim w=115.5e-6 l=115.5e-6 m=1
xdec2 VDD DAMP cap_cmim w=115.5e-6 l=115.5e-6 m=1
xdec3 VDD DAMP cap_cmim w=115.5e-6 l=115.5e-6 m=1
xdamp DAMP VSS VSS rsil w=10e-6 l=8e-6 m=1 b=0
.ends numir_decap

* analog chain, fired by DQ
.subckt numir_analog VDD VSS CLK DQ VCON VN VP ANT
xbias   VDD VSS NBIAS PBIAS numir_bias
ximpgen CLK DQ VN VP IMP VDD VSS numir_impgen
xshaper IMP VCON SH VDD VSS NBIAS PBIAS numir_shaper
xdriver SH ANT VDD VSS NBIAS PBIAS numir_driver

xdecap  VDD VSS numir_decap

* wire loads, floorplan estimate
xw_imp   IMP   VSS cparasitic c=5f
xw_sh    SH    VSS cparasitic c=5f
xw_nbias NBIAS VSS cparasitic c=30f
xw_pbias PBIAS VSS cparasitic c=30f
.ends numir_analog

* whole transmitter
.subckt numir_tx VDD VSS CLK DATA TEST RST_N VCON VN VP ANT
xctrl   CLK DATA TEST RST_N DQ VDD VSS numir_ctrl
xanalog VDD VSS CLK DQ VCON VN VP ANT numir_analog

* logic to impulse generator, about 40 um
xw_clk CLK VSS cparasitic c=4f
xw_dq  DQ  VSS cparasitic c=4f
.ends numir_tx
