* a loop filter holding a transistor, which the model cannot read as a filter element
.subckt loop_filter in vctrl vss
xrz in nz vss sky130_fd_pr__res_high_po w=1.41 l=62.4
xm1 nz in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends loop_filter
