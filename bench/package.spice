* ----------------------------------------------------------------------------------------------------------
* package.spice: bond wires of the NUMIR supply (bench only)
* ----------------------------------------------------------------------------------------------------------

* VDD on two bond wires, VSS on four: ANT's return current flows through VSS
.subckt numir_package VDD_BOARD VSS_BOARD VDD VSS
Ldd VDD_BOARD ndd 0.5n
Rdd ndd VDD 0.1
Lss VSS_BOARD nss 0.25n
Rss nss VSS 0.05
.ends numir_package
