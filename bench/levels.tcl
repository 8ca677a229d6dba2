# The trim range and the two named V_CON levels, the same DC values at every corner (datasheet, "Pins").
set ::numir::tx::vcon_high 1.1
set ::numir::tx::vcon_low  0.2
set ::numir::tx::vn_min    0.5
