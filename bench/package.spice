* ----------------------------------------------------------------------------------------------------------
* package.spice: bond wires and package of the NUMIR supply (bench only)
* ----------------------------------------------------------------------------------------------------------
.subckt numir_package VDD_BOARD VSS_BOARD VDD VSS
Ldd VDD_BOARD ndd 1n
Rdd ndd VDD 0.2
Lss VSS_BOARD nss 1n
Rss nss VSS 0.2
.ends numir_package
