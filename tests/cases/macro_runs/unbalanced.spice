* a subcircuit without its end
.subckt fendram_sense A B
xa A B fendram_sense_pair
