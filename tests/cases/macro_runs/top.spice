* top level of a test deck

.include bitline.spice

.subckt fendram A Q VDD VSS
xcell A Q A A A VSS fendram_cell
xbl A Q A Q A Q VDD VSS fendram_bitline
.ends fendram
