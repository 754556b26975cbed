* Stand-in for the kit spiral's model, for the datasheet tests
.subckt  sky130_fd_pr__ind_05_220 a b ct sub
R1 a net1 r='1e-2'
C1 net1 sub c='200e-15'
    L1 net1 ct l=2.5e-9
    L3 ct b l=2.5e-9
.ends sky130_fd_pr__ind_05_220
