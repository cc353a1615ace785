# PORTS AND GDS
proc write_with_ports {cell ports} {
    set index 0
    foreach {net layer x1 y1 x2 y2} $ports {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $net c $layer
        select area label
        port make [incr index]
    }

    select clear
    file mkdir build/layout
    gds write build/layout/$cell.gds
}
