# Gain mode devices from the kit's Magic generators, one GDS cell each in build/gds/devices/

source layout/magic_device.tcl

# R2 mode switch unit, twenty abutted a side in one isolated p-well
device mode_r2_unit sky130::sky130_fd_pr__nfet_01v8_lvt w 10 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100

# Miller switches, the CMFB degeneration switch and its resistor
device mode_sw_n sky130::sky130_fd_pr__nfet_01v8_lvt w 8 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
device mode_sw_p sky130::sky130_fd_pr__pfet_01v8_lvt w 8 l 0.35 nf 4 guard 1 topc 1 botc 0 viagb 100
device mode_sdeg_n sky130::sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 guard 1 topc 1 botc 0 viagb 100
device mode_res_degh sky130::sky130_fd_pr__res_high_po_0p69 w 0.69 l 17.25 guard 0

# switched Miller capacitor and R2 feedback parts
device mode_cap_ccs sky130::sky130_fd_pr__cap_mim_m3_1 w 14.8 l 14.8 nx 1 ny 1
device mode_cap_c2 sky130::sky130_fd_pr__cap_mim_m3_1 w 17.2 l 17.2 nx 1 ny 1
device mode_res_r2 sky130::sky130_fd_pr__res_high_po_1p41 w 1.41 l 15.7 guard 0

quit -noprompt
