# the kit's setup, and the shorted dummy ring of the mim array left out of the match
source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
ignore shorted "-circuit1 sky130_fd_pr__cap_mim_m3_1"
