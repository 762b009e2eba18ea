* crossing deck case with a missing include
.include absent.spice
vin in 0 1
.control
tran 1p 1n
.endc
.end
