* Two latch pairs in the slicer bank's form, neutralized by cap_cmim to the other collector
.subckt pair c_top c_other e_top vss
xq c_top b_node e_top vss npn13G2 Nx=1
xcneutral b_node c_other cap_cmim w=1.14u l=1.145u
.ends pair
.subckt block out vcc vss
xone vcc out tail vss pair
xtwo out vcc tail vss pair
.ends block
