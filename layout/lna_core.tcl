# ==============================================================================
# lna_core.tcl  Kit devices of the cascode core
# ==============================================================================

random seed 1

# ------------------------------------------------------------------------------
# Generator calls
# ------------------------------------------------------------------------------
# The substrate ring is drawn once around both arrays by the placement script,
# so every transistor row is generated without its own guard ring.
set devices {
    lna_core_m1row  sky130_fd_pr__nfet_01v8         {w 2.5 l 0.15 nf 28 guard 0 full_metal 1}
    lna_core_m2row  sky130_fd_pr__nfet_01v8         {w 5   l 0.15 nf 14 guard 0 full_metal 1}
    lna_core_rcasc  sky130_fd_pr__res_high_po_0p35  {l 5 guard 0}
    lna_core_ccasc  sky130_fd_pr__cap_mim_m3_1      {w 30 l 30}
}

foreach {cell device parameters} $devices {
    load $cell
    box 0 0 0 0
    magic::gencell sky130::$device x$cell {*}$parameters
    gds write build/dev/$cell.gds
}

quit -noprompt
