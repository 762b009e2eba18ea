* crossing deck case without a transient
.include block.spice
vin in 0 1
xline in out 0 driven_line
.control
op
.endc
.end
