oppoint cases: the OTA in its loop with the ring and the feedback network
.include oppoint_cells.spice

vsup vdda 0 1.2
ven en 0 1.2
xquad rfp rfn lop ifqp 0 quad
xota vgp vgn otap otan otap otan ifqp ifqn vcm ibias en rstn vdda 0 ota
xnet ifqp ifqn vgp vgn otap otan vdda 0 tia_feedback
rl otap otan 20k

.control
op
.endc
.end
