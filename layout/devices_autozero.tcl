# Auto-zero devices from the kit's Magic generators, one GDS cell each in build/gds/devices/

source layout/magic_device.tcl

# storage capacitor units
device az_cin_unit sky130::sky130_fd_pr__cap_mim_m3_1 w 20 l 20 nx 1 ny 1
device az_cout_unit sky130::sky130_fd_pr__cap_mim_m3_1 w 18 l 18 nx 1 ny 1

# switches, gate contact on top and the ring's met1 at the bottom
device az_sin_n sky130::sky130_fd_pr__nfet_01v8 w 24 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
device az_sin_p sky130::sky130_fd_pr__pfet_01v8 w 12 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
device az_sout_p sky130::sky130_fd_pr__pfet_01v8_hvt w 3 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
device az_small_n sky130::sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100

# switch drivers
device az_inv_p sky130::sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100

# R_B, with the ring's met1 on the left
device az_rb sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 30.7 guard 1 viagl 100

# output limiters, gate contact on top and the ring's met1 at the bottom
device lim_sense_n sky130::sky130_fd_pr__nfet_01v8_lvt w 2 l 0.5 nf 1 guard 1 topc 1 botc 0 viagb 100
device lim_mirror_p sky130::sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 1 guard 1 topc 1 botc 0 viagb 100
device lim_clamp_n sky130::sky130_fd_pr__nfet_01v8 w 20 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
device lim_res sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l 25 guard 0

quit -noprompt
