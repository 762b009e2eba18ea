* crossing deck case with a capacitor given by an expression
.param load=6f
vin in 0 1
cload in 0 {load}
.control
tran 1p 1n
.endc
.end
