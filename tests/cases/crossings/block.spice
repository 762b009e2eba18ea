* crossing deck case: a driver with its wire

.subckt wire_load A VSS
cwire A VSS 6f
.ends wire_load

.subckt driven_line IN OUT VSS
rdrive IN OUT 10k
xload OUT VSS wire_load
cpin OUT VSS 4f
.ends driven_line
