# ==============================================================================
# bank_in.tcl  Kit devices of the input bank
# ==============================================================================

random seed 1

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------
# cell      generator                              parameters
set devices {
    mim_mid   sky130_fd_pr__cap_mim_m3_1           {w 10.3 l 10.3}
    mim_rf    sky130_fd_pr__cap_mim_m3_1           {w 18.0 l 18.0}
    mim_fixed sky130_fd_pr__cap_mim_m3_1           {w 16.4 l 16.4}
    switch0   sky130_fd_pr__nfet_01v8              {w 4.0  l 0.15 nf 2 guard 1 full_metal 1 viagr 100}
    switch1   sky130_fd_pr__nfet_01v8              {w 5.0  l 0.15 nf 3 guard 1 full_metal 1 viagr 100}
    switch2   sky130_fd_pr__nfet_01v8              {w 4.5  l 0.15 nf 6 guard 1 full_metal 1 viagr 100}
    inv_n     sky130_fd_pr__nfet_01v8              {w 1.0  l 0.15 nf 1 guard 1 full_metal 1 viagr 100 topc 0}
    inv_p     sky130_fd_pr__pfet_01v8              {w 2.0  l 0.15 nf 1 guard 1 full_metal 1 viagr 100 topc 0}
    bias      sky130_fd_pr__res_high_po_0p35       {l 100 guard 0}
}

# ------------------------------------------------------------------------------
# One GDS per device
# ------------------------------------------------------------------------------
foreach {cell generator parameters} $devices {
    load $cell
    box 0 0 0 0
    eval magic::gencell sky130::$generator device $parameters
    select top cell
    gds write build/dev/$cell.gds
}

quit -noprompt
