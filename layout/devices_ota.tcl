# OTA devices for amp_core, one flattened GDS cell each in build/gds/devices/
# Run from the repository root. Written by `python3 layout/ota_layout.py tcl`
# from DEVICES in layout/ota_layout.py.

# A first gencell call in batch mode fails without a box.
box 0 0 0 0

proc ota_device {name generator args} {
    load ${name}_gen
    magic::gencell sky130::$generator dev {*}$args
    flatten $name
    load $name
    gds write build/gds/devices/$name.gds
}

ota_device ota_nfet_pair sky130_fd_pr__nfet_01v8_lvt w 10 l 0.5 nf 1 guard 0 topc 1 botc 0
ota_device ota_nfet_cmfb sky130_fd_pr__nfet_01v8_lvt w 10 l 1 nf 1 guard 0 topc 1 botc 0
ota_device ota_nfet_tail sky130_fd_pr__nfet_01v8 w 16 l 1 nf 1 guard 0 topc 1 botc 0
ota_device ota_nfet_out sky130_fd_pr__nfet_01v8 w 10 l 1 nf 10 guard 0 topc 1 botc 0
ota_device ota_pfet_load sky130_fd_pr__pfet_01v8_lvt w 6 l 0.5 nf 5 guard 0 topc 1 botc 0
ota_device ota_pfet_out sky130_fd_pr__pfet_01v8_lvt w 10 l 0.5 nf 6 guard 0 topc 1 botc 0
ota_device ota_pfet_cmfb sky130_fd_pr__pfet_01v8_lvt w 6 l 0.5 nf 1 guard 0 topc 1 botc 0
ota_device ota_pfet_bias sky130_fd_pr__pfet_01v8 w 10 l 1 nf 1 guard 0 topc 1 botc 0
ota_device ota_res_rz sky130_fd_pr__res_high_po_2p85 w 2.85 l 7.51 guard 0
ota_device ota_res_rs sky130_fd_pr__res_high_po_0p69 w 0.69 l 12.5 guard 0
ota_device ota_res_rdeg_a sky130_fd_pr__res_high_po_0p69 w 0.69 l 10.33 guard 0
ota_device ota_res_rdeg_b sky130_fd_pr__res_high_po_0p69 w 0.69 l 10.32 guard 0
ota_device ota_res_filter sky130_fd_pr__res_high_po_0p35 w 0.35 l 3.12 guard 0
ota_device ota_cap_cc sky130_fd_pr__cap_mim_m3_1 w 8.8 l 8.8
ota_device ota_cap_cs sky130_fd_pr__cap_mim_m3_1 w 5 l 5
ota_device ota_cap_filter sky130_fd_pr__cap_mim_m3_1 w 20 l 20

quit -noprompt
