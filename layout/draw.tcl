foreach cell {quad trim_bank ota} {
    source layout/$cell.tcl
    draw_$cell
}
quit -noprompt
