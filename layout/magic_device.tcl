# Magic procedure that writes one device cell from the kit's generators, for the device scripts

set out build/gds/devices
file mkdir $out

# In batch mode gencell needs a box and an edit cell, or the device comes out empty and unnamed.
box 0 0 0 0

proc device {name generator args} {
    global out
    load $name
    box 0 0 0 0
    magic::gencell $generator ${name}_0 {*}$args
    load $name
    select top cell
    gds write $out/$name.gds
}
