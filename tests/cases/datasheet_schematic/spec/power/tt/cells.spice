* The cells of bench power
* amp_core
.subckt amp_core a b
.ends amp_core
* driver
.subckt driver a b
.ends driver
