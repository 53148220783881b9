* ring whose inner nodes carry other names
.subckt ring vdd vss vbp vbn band3 band2 band1 band0 out_p out_n
Xdrive_n_a stage_a out_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xdrive_n_b stage_b stage_a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Xdrive_n_c out_p stage_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
.ends ring
