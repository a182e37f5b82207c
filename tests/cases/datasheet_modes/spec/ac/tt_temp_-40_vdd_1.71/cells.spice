* The cells of bench ac
* amp_core, extracted by Magic
.subckt amp_core a b
.ends amp_core
* driver
.subckt driver a b
.ends driver
